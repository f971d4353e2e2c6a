v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA-64 local wordline gate and driver} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/type_cells64.py; edit the table there} 0 -370 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=RS}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=CW}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MNGa l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 120 -230 0 1 {name=l1a lab=wl_n}
C {lab_pin.sym} 80 -200 0 0 {name=l1b lab=CW}
C {lab_pin.sym} 120 -170 0 1 {name=l1c lab=sG_0}
C {lab_pin.sym} 120 -200 0 1 {name=l1d lab=VSS}
T {CW arrives last, so it takes the device nearest the output; 64 on each CW line} 160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MNGb l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 120 -90 0 1 {name=l2a lab=sG_0}
C {lab_pin.sym} 80 -60 0 0 {name=l2b lab=RS}
C {lab_pin.sym} 120 -30 0 1 {name=l2c lab=VSS}
C {lab_pin.sym} 120 -60 0 1 {name=l2d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 80 0 0 {name=MPGa l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 120 50 0 1 {name=l3a lab=VDD}
C {lab_pin.sym} 80 80 0 0 {name=l3b lab=CW}
C {lab_pin.sym} 120 110 0 1 {name=l3c lab=wl_n}
C {lab_pin.sym} 120 80 0 1 {name=l3d lab=VDD}
T {closes the wordline when CW falls} 160 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MPGb l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 190 0 1 {name=l4a lab=VDD}
C {lab_pin.sym} 80 220 0 0 {name=l4b lab=RS}
C {lab_pin.sym} 120 250 0 1 {name=l4c lab=wl_n}
C {lab_pin.sym} 120 220 0 1 {name=l4d lab=VDD}
T {only holds wl_n in the rows left unselected, since RS never falls while CW is high} 160 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=MND l=0.13u w=2.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.475p ps=6.36u pd=3.26u}
C {lab_pin.sym} 120 330 0 1 {name=l5a lab=WL}
C {lab_pin.sym} 80 360 0 0 {name=l5b lab=wl_n}
C {lab_pin.sym} 120 390 0 1 {name=l5c lab=VSS}
C {lab_pin.sym} 120 360 0 1 {name=l5d lab=VSS}
T {16 access gates, 8 tiles and the 645 um track, about 130 fF} 160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MPD l=0.13u w=6.00u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {lab_pin.sym} 120 470 0 1 {name=l6a lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l6b lab=wl_n}
C {lab_pin.sym} 120 530 0 1 {name=l6c lab=WL}
C {lab_pin.sym} 120 500 0 1 {name=l6d lab=VDD}
