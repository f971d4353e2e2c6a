v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA-64 bitline precharge and equalize} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/type_cells64.py; edit the table there} 0 -370 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=BLB}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MP1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 120 -230 0 1 {name=l1a lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l1b lab=PRE_N}
C {lab_pin.sym} 120 -170 0 1 {name=l1c lab=BL}
C {lab_pin.sym} 120 -200 0 1 {name=l1d lab=VDD}
T {restores a written bitline within the low half of the clock; only accessed columns move} 160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MP2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 120 -90 0 1 {name=l2a lab=VDD}
C {lab_pin.sym} 80 -60 0 0 {name=l2b lab=PRE_N}
C {lab_pin.sym} 120 -30 0 1 {name=l2c lab=BLB}
C {lab_pin.sym} 120 -60 0 1 {name=l2d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 80 0 0 {name=MP3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 50 0 1 {name=l3a lab=BLB}
C {lab_pin.sym} 80 80 0 0 {name=l3b lab=PRE_N}
C {lab_pin.sym} 120 110 0 1 {name=l3c lab=BL}
C {lab_pin.sym} 120 80 0 1 {name=l3d lab=VDD}
T {equalizes the pair} 160 70 0 0 0.15 0.15 {}
