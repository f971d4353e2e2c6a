v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA bit cell, 6T with a MIM on each storage node} 0 -380 0 0 0.4 0.4 {}
T {pull-up ratio 0.75 against the access device so a write wins at sf} 60 -230 0 0 0.2 0.2 {}
T {cell ratio 1.5 over the access device keeps a read from flipping the cell at ff} 60 200 0 0 0.2 0.2 {}
T {access at 0.20 um gives about 20 uA of read current at ss, 1.08 V} -300 60 0 0 0.2 0.2 {}
T {2.8 x 3.4 um cap_cmim, 14.8 fF, for a retention gain of at least 2.5 on a tile in the array (2.67 at fast, -40 C); top plate on VSS} 200 380 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=BLB}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 220 -150 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 220 -90 0 1 {name=l2 lab=q}
C {lab_pin.sym} 180 -120 0 0 {name=l3 lab=qb}
C {lab_pin.sym} 220 -120 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 90 0 1 {name=l5 lab=q}
C {lab_pin.sym} 180 120 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 220 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 120 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 -150 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 520 -90 0 1 {name=l10 lab=qb}
C {lab_pin.sym} 480 -120 0 0 {name=l11 lab=q}
C {lab_pin.sym} 520 -120 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=MN2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 90 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 480 120 0 0 {name=l14 lab=q}
C {lab_pin.sym} 520 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 120 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=q}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MA2 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 720 -30 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 720 30 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 720 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C1 model=cap_cmim w=2.8u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 300 330 0 1 {name=l26 lab=q}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C2 model=cap_cmim w=2.8u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 600 330 0 1 {name=l28 lab=qb}
