v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA-64 predecode line driver} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/type_cells64.py; edit the table there} 0 -370 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MN1 l=0.13u w=2.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.475p ps=6.36u pd=3.26u}
C {lab_pin.sym} 120 -230 0 1 {name=l1a lab=Y}
C {lab_pin.sym} 80 -200 0 0 {name=l1b lab=A}
C {lab_pin.sym} 120 -170 0 1 {name=l1c lab=VSS}
C {lab_pin.sym} 120 -200 0 1 {name=l1d lab=VSS}
T {16 NAND3 inputs and 344 um of predecode line, about 85 fF, 70 fF of it wire} 160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MP1 l=0.13u w=4.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 120 -90 0 1 {name=l2a lab=VDD}
C {lab_pin.sym} 80 -60 0 0 {name=l2b lab=A}
C {lab_pin.sym} 120 -30 0 1 {name=l2c lab=Y}
C {lab_pin.sym} 120 -60 0 1 {name=l2d lab=VDD}
