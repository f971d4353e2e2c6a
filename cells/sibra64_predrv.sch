v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA-64 precharge driver of one column select} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/type_cells64.py; edit the table there} 0 -370 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=PRE}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=COL}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=ISO}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=PRE_N}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPIa l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 120 -230 0 1 {name=l1a lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l1b lab=COL}
C {lab_pin.sym} 120 -170 0 1 {name=l1c lab=sI_0}
C {lab_pin.sym} 120 -200 0 1 {name=l1d lab=VDD}
T {unselected columns stay precharged} 160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MPIb l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 120 -90 0 1 {name=l2a lab=sI_0}
C {lab_pin.sym} 80 -60 0 0 {name=l2b lab=ISO}
C {lab_pin.sym} 120 -30 0 1 {name=l2c lab=idle}
C {lab_pin.sym} 120 -60 0 1 {name=l2d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MNIa l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 50 0 1 {name=l3a lab=idle}
C {lab_pin.sym} 80 80 0 0 {name=l3b lab=COL}
C {lab_pin.sym} 120 110 0 1 {name=l3c lab=VSS}
C {lab_pin.sym} 120 80 0 1 {name=l3d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MNIb l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 190 0 1 {name=l4a lab=idle}
C {lab_pin.sym} 80 220 0 0 {name=l4b lab=ISO}
C {lab_pin.sym} 120 250 0 1 {name=l4c lab=VSS}
C {lab_pin.sym} 120 220 0 1 {name=l4d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=MPNa l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 120 330 0 1 {name=l5a lab=VDD}
C {lab_pin.sym} 80 360 0 0 {name=l5b lab=PRE}
C {lab_pin.sym} 120 390 0 1 {name=l5c lab=sN_0}
C {lab_pin.sym} 120 360 0 1 {name=l5d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MPNb l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 120 470 0 1 {name=l6a lab=sN_0}
C {lab_pin.sym} 80 500 0 0 {name=l6b lab=idle}
C {lab_pin.sym} 120 530 0 1 {name=l6c lab=off}
C {lab_pin.sym} 120 500 0 1 {name=l6d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MNNa l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 610 0 1 {name=l7a lab=off}
C {lab_pin.sym} 80 640 0 0 {name=l7b lab=PRE}
C {lab_pin.sym} 120 670 0 1 {name=l7c lab=VSS}
C {lab_pin.sym} 120 640 0 1 {name=l7d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 780 0 0 {name=MNNb l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 750 0 1 {name=l8a lab=off}
C {lab_pin.sym} 80 780 0 0 {name=l8b lab=idle}
C {lab_pin.sym} 120 810 0 1 {name=l8c lab=VSS}
C {lab_pin.sym} 120 780 0 1 {name=l8d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNB1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 820 -230 0 1 {name=l9a lab=off_n}
C {lab_pin.sym} 780 -200 0 0 {name=l9b lab=off}
C {lab_pin.sym} 820 -170 0 1 {name=l9c lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l9d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MPB1 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 820 -90 0 1 {name=l10a lab=VDD}
C {lab_pin.sym} 780 -60 0 0 {name=l10b lab=off}
C {lab_pin.sym} 820 -30 0 1 {name=l10c lab=off_n}
C {lab_pin.sym} 820 -60 0 1 {name=l10d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MNB2 l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 820 50 0 1 {name=l11a lab=PRE_N}
C {lab_pin.sym} 780 80 0 0 {name=l11b lab=off_n}
C {lab_pin.sym} 820 110 0 1 {name=l11c lab=VSS}
C {lab_pin.sym} 820 80 0 1 {name=l11d lab=VSS}
T {24 precharge gates and 645 um of wire, about 145 fF} 860 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 220 0 0 {name=MPB2 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 820 190 0 1 {name=l12a lab=VDD}
C {lab_pin.sym} 780 220 0 0 {name=l12b lab=off_n}
C {lab_pin.sym} 820 250 0 1 {name=l12c lab=PRE_N}
C {lab_pin.sym} 820 220 0 1 {name=l12d lab=VDD}
