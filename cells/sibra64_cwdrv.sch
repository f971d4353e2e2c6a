v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA-64 word enable} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/type_cells64.py; edit the table there} 0 -370 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=COL}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=WLEN}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=CW}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MNNa l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 120 -230 0 1 {name=l1a lab=cw_n}
C {lab_pin.sym} 80 -200 0 0 {name=l1b lab=WLEN}
C {lab_pin.sym} 120 -170 0 1 {name=l1c lab=sN_0}
C {lab_pin.sym} 120 -200 0 1 {name=l1d lab=VSS}
T {drives the line driver alone} 160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MNNb l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 120 -90 0 1 {name=l2a lab=sN_0}
C {lab_pin.sym} 80 -60 0 0 {name=l2b lab=COL}
C {lab_pin.sym} 120 -30 0 1 {name=l2c lab=VSS}
C {lab_pin.sym} 120 -60 0 1 {name=l2d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 80 0 0 {name=MPNa l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 120 50 0 1 {name=l3a lab=VDD}
C {lab_pin.sym} 80 80 0 0 {name=l3b lab=WLEN}
C {lab_pin.sym} 120 110 0 1 {name=l3c lab=cw_n}
C {lab_pin.sym} 120 80 0 1 {name=l3d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MPNb l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 120 190 0 1 {name=l4a lab=VDD}
C {lab_pin.sym} 80 220 0 0 {name=l4b lab=COL}
C {lab_pin.sym} 120 250 0 1 {name=l4c lab=cw_n}
C {lab_pin.sym} 120 220 0 1 {name=l4d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=MND l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 120 330 0 1 {name=l5a lab=CW}
C {lab_pin.sym} 80 360 0 0 {name=l5b lab=cw_n}
C {lab_pin.sym} 120 390 0 1 {name=l5c lab=VSS}
C {lab_pin.sym} 120 360 0 1 {name=l5d lab=VSS}
T {64 local gates and 344 um of CW line, about 220 fF} 160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MPD l=0.13u w=10.00u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.2p ad=2.2p ps=14.2u pd=14.2u}
C {lab_pin.sym} 120 470 0 1 {name=l6a lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l6b lab=cw_n}
C {lab_pin.sym} 120 530 0 1 {name=l6c lab=CW}
C {lab_pin.sym} 120 500 0 1 {name=l6d lab=VDD}
