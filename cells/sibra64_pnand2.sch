v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA-64 predecode NAND2} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/type_cells64.py; edit the table there} 0 -370 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=B}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MNa l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -230 0 1 {name=l1a lab=Y}
C {lab_pin.sym} 80 -200 0 0 {name=l1b lab=A}
C {lab_pin.sym} 120 -170 0 1 {name=l1c lab=s_0}
C {lab_pin.sym} 120 -200 0 1 {name=l1d lab=VSS}
T {the 6.5 um predecode driver, about 7 fF} 160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MNb l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -90 0 1 {name=l2a lab=s_0}
C {lab_pin.sym} 80 -60 0 0 {name=l2b lab=B}
C {lab_pin.sym} 120 -30 0 1 {name=l2c lab=VSS}
C {lab_pin.sym} 120 -60 0 1 {name=l2d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 80 0 0 {name=MPa l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 120 50 0 1 {name=l3a lab=VDD}
C {lab_pin.sym} 80 80 0 0 {name=l3b lab=A}
C {lab_pin.sym} 120 110 0 1 {name=l3c lab=Y}
C {lab_pin.sym} 120 80 0 1 {name=l3d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MPb l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 120 190 0 1 {name=l4a lab=VDD}
C {lab_pin.sym} 80 220 0 0 {name=l4b lab=B}
C {lab_pin.sym} 120 250 0 1 {name=l4c lab=Y}
C {lab_pin.sym} 120 220 0 1 {name=l4d lab=VDD}
