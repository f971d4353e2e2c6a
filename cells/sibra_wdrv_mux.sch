v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA column mux and write driver} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/type_colcells.py; edit the table there} 0 -370 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=BL0}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=BLB0}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=BL1}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=BLB1}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=COL0}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=COL1}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=D}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=WE}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=WLEN}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=DL}
C {iopin.sym} -300 0 0 0 {name=p11 lab=DLB}
C {iopin.sym} -300 30 0 0 {name=p12 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MNC0 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 -230 0 1 {name=l1a lab=col0_n}
C {lab_pin.sym} 80 -200 0 0 {name=l1b lab=COL0}
C {lab_pin.sym} 120 -170 0 1 {name=l1c lab=VSS}
C {lab_pin.sym} 120 -200 0 1 {name=l1d lab=VSS}
T {local complement of the registered select} 160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MPC0 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 120 -90 0 1 {name=l2a lab=VDD}
C {lab_pin.sym} 80 -60 0 0 {name=l2b lab=COL0}
C {lab_pin.sym} 120 -30 0 1 {name=l2c lab=col0_n}
C {lab_pin.sym} 120 -60 0 1 {name=l2d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MNC1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 50 0 1 {name=l3a lab=col1_n}
C {lab_pin.sym} 80 80 0 0 {name=l3b lab=COL1}
C {lab_pin.sym} 120 110 0 1 {name=l3c lab=VSS}
C {lab_pin.sym} 120 80 0 1 {name=l3d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MPC1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 120 190 0 1 {name=l4a lab=VDD}
C {lab_pin.sym} 80 220 0 0 {name=l4b lab=COL1}
C {lab_pin.sym} 120 250 0 1 {name=l4c lab=col1_n}
C {lab_pin.sym} 120 220 0 1 {name=l4d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=MNT0A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 330 0 1 {name=l5a lab=BL0}
C {lab_pin.sym} 80 360 0 0 {name=l5b lab=COL0}
C {lab_pin.sym} 120 390 0 1 {name=l5c lab=DL}
C {lab_pin.sym} 120 360 0 1 {name=l5d lab=VSS}
T {carries the write low level; 5x the access device} 160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MPT0A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 470 0 1 {name=l6a lab=DL}
C {lab_pin.sym} 80 500 0 0 {name=l6b lab=col0_n}
C {lab_pin.sym} 120 530 0 1 {name=l6c lab=BL0}
C {lab_pin.sym} 120 500 0 1 {name=l6d lab=VDD}
T {carries the read split near VDD} 160 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MNT0B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 610 0 1 {name=l7a lab=BLB0}
C {lab_pin.sym} 80 640 0 0 {name=l7b lab=COL0}
C {lab_pin.sym} 120 670 0 1 {name=l7c lab=DLB}
C {lab_pin.sym} 120 640 0 1 {name=l7d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 780 0 0 {name=MPT0B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 750 0 1 {name=l8a lab=DLB}
C {lab_pin.sym} 80 780 0 0 {name=l8b lab=col0_n}
C {lab_pin.sym} 120 810 0 1 {name=l8c lab=BLB0}
C {lab_pin.sym} 120 780 0 1 {name=l8d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNT1A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 -230 0 1 {name=l9a lab=BL1}
C {lab_pin.sym} 780 -200 0 0 {name=l9b lab=COL1}
C {lab_pin.sym} 820 -170 0 1 {name=l9c lab=DL}
C {lab_pin.sym} 820 -200 0 1 {name=l9d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MPT1A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 -90 0 1 {name=l10a lab=DL}
C {lab_pin.sym} 780 -60 0 0 {name=l10b lab=col1_n}
C {lab_pin.sym} 820 -30 0 1 {name=l10c lab=BL1}
C {lab_pin.sym} 820 -60 0 1 {name=l10d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MNT1B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 50 0 1 {name=l11a lab=BLB1}
C {lab_pin.sym} 780 80 0 0 {name=l11b lab=COL1}
C {lab_pin.sym} 820 110 0 1 {name=l11c lab=DLB}
C {lab_pin.sym} 820 80 0 1 {name=l11d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 220 0 0 {name=MPT1B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 190 0 1 {name=l12a lab=DLB}
C {lab_pin.sym} 780 220 0 0 {name=l12b lab=col1_n}
C {lab_pin.sym} 820 250 0 1 {name=l12c lab=BLB1}
C {lab_pin.sym} 820 220 0 1 {name=l12d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MNEa l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 820 330 0 1 {name=l13a lab=wen_n}
C {lab_pin.sym} 780 360 0 0 {name=l13b lab=WE}
C {lab_pin.sym} 820 390 0 1 {name=l13c lab=sE_0}
C {lab_pin.sym} 820 360 0 1 {name=l13d lab=VSS}
T {write only while WLEN is high} 860 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNEb l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 820 470 0 1 {name=l14a lab=sE_0}
C {lab_pin.sym} 780 500 0 0 {name=l14b lab=WLEN}
C {lab_pin.sym} 820 530 0 1 {name=l14c lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l14d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MPEa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 610 0 1 {name=l15a lab=VDD}
C {lab_pin.sym} 780 640 0 0 {name=l15b lab=WE}
C {lab_pin.sym} 820 670 0 1 {name=l15c lab=wen_n}
C {lab_pin.sym} 820 640 0 1 {name=l15d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MPEb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 750 0 1 {name=l16a lab=VDD}
C {lab_pin.sym} 780 780 0 0 {name=l16b lab=WLEN}
C {lab_pin.sym} 820 810 0 1 {name=l16c lab=wen_n}
C {lab_pin.sym} 820 780 0 1 {name=l16d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MND l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 -230 0 1 {name=l17a lab=d_n}
C {lab_pin.sym} 1480 -200 0 0 {name=l17b lab=D}
C {lab_pin.sym} 1520 -170 0 1 {name=l17c lab=VSS}
C {lab_pin.sym} 1520 -200 0 1 {name=l17d lab=VSS}
T {drives one NOR input} 1560 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MPD l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 -90 0 1 {name=l18a lab=VDD}
C {lab_pin.sym} 1480 -60 0 0 {name=l18b lab=D}
C {lab_pin.sym} 1520 -30 0 1 {name=l18c lab=d_n}
C {lab_pin.sym} 1520 -60 0 1 {name=l18d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 80 0 0 {name=MPLa l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 1520 50 0 1 {name=l19a lab=VDD}
C {lab_pin.sym} 1480 80 0 0 {name=l19b lab=D}
C {lab_pin.sym} 1520 110 0 1 {name=l19c lab=sL_0}
C {lab_pin.sym} 1520 80 0 1 {name=l19d lab=VDD}
T {gate of the DL pull-down} 1560 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=MPLb l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 1520 190 0 1 {name=l20a lab=sL_0}
C {lab_pin.sym} 1480 220 0 0 {name=l20b lab=wen_n}
C {lab_pin.sym} 1520 250 0 1 {name=l20c lab=pull_dl}
C {lab_pin.sym} 1520 220 0 1 {name=l20d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MNLa l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 330 0 1 {name=l21a lab=pull_dl}
C {lab_pin.sym} 1480 360 0 0 {name=l21b lab=D}
C {lab_pin.sym} 1520 390 0 1 {name=l21c lab=VSS}
C {lab_pin.sym} 1520 360 0 1 {name=l21d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MNLb l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 470 0 1 {name=l22a lab=pull_dl}
C {lab_pin.sym} 1480 500 0 0 {name=l22b lab=wen_n}
C {lab_pin.sym} 1520 530 0 1 {name=l22c lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l22d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 640 0 0 {name=MPRa l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 1520 610 0 1 {name=l23a lab=VDD}
C {lab_pin.sym} 1480 640 0 0 {name=l23b lab=d_n}
C {lab_pin.sym} 1520 670 0 1 {name=l23c lab=sR_0}
C {lab_pin.sym} 1520 640 0 1 {name=l23d lab=VDD}
T {gate of the DLB pull-down} 1560 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MPRb l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 1520 750 0 1 {name=l24a lab=sR_0}
C {lab_pin.sym} 1480 780 0 0 {name=l24b lab=wen_n}
C {lab_pin.sym} 1520 810 0 1 {name=l24c lab=pull_dlb}
C {lab_pin.sym} 1520 780 0 1 {name=l24d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MNRa l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 -230 0 1 {name=l25a lab=pull_dlb}
C {lab_pin.sym} 2180 -200 0 0 {name=l25b lab=d_n}
C {lab_pin.sym} 2220 -170 0 1 {name=l25c lab=VSS}
C {lab_pin.sym} 2220 -200 0 1 {name=l25d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -60 0 0 {name=MNRb l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 -90 0 1 {name=l26a lab=pull_dlb}
C {lab_pin.sym} 2180 -60 0 0 {name=l26b lab=wen_n}
C {lab_pin.sym} 2220 -30 0 1 {name=l26c lab=VSS}
C {lab_pin.sym} 2220 -60 0 1 {name=l26d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 80 0 0 {name=MW1 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 50 0 1 {name=l27a lab=DL}
C {lab_pin.sym} 2180 80 0 0 {name=l27b lab=pull_dl}
C {lab_pin.sym} 2220 110 0 1 {name=l27c lab=VSS}
C {lab_pin.sym} 2220 80 0 1 {name=l27d lab=VSS}
T {flips a cell through the gate at sf with the high MIM value} 2260 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 220 0 0 {name=MW2 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 190 0 1 {name=l28a lab=DLB}
C {lab_pin.sym} 2180 220 0 0 {name=l28b lab=pull_dlb}
C {lab_pin.sym} 2220 250 0 1 {name=l28c lab=VSS}
C {lab_pin.sym} 2220 220 0 1 {name=l28d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 360 0 0 {name=MNKa l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 330 0 1 {name=l29a lab=selected}
C {lab_pin.sym} 2180 360 0 0 {name=l29b lab=col0_n}
C {lab_pin.sym} 2220 390 0 1 {name=l29c lab=sK_0}
C {lab_pin.sym} 2220 360 0 1 {name=l29d lab=VSS}
T {high while either gate is on} 2260 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MNKb l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 470 0 1 {name=l30a lab=sK_0}
C {lab_pin.sym} 2180 500 0 0 {name=l30b lab=col1_n}
C {lab_pin.sym} 2220 530 0 1 {name=l30c lab=VSS}
C {lab_pin.sym} 2220 500 0 1 {name=l30d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 640 0 0 {name=MPKa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 610 0 1 {name=l31a lab=VDD}
C {lab_pin.sym} 2180 640 0 0 {name=l31b lab=col0_n}
C {lab_pin.sym} 2220 670 0 1 {name=l31c lab=selected}
C {lab_pin.sym} 2220 640 0 1 {name=l31d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 780 0 0 {name=MPKb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 750 0 1 {name=l32a lab=VDD}
C {lab_pin.sym} 2180 780 0 0 {name=l32b lab=col1_n}
C {lab_pin.sym} 2220 810 0 1 {name=l32c lab=selected}
C {lab_pin.sym} 2220 780 0 1 {name=l32d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -200 0 0 {name=MK1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 -230 0 1 {name=l33a lab=VDD}
C {lab_pin.sym} 2880 -200 0 0 {name=l33b lab=selected}
C {lab_pin.sym} 2920 -170 0 1 {name=l33c lab=DL}
C {lab_pin.sym} 2920 -200 0 1 {name=l33d lab=VDD}
T {holds DL at VDD in retention; a floating DL drifts to mid-rail at slow and opens the sense inverters} 2960 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -60 0 0 {name=MK2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 -90 0 1 {name=l34a lab=VDD}
C {lab_pin.sym} 2880 -60 0 0 {name=l34b lab=selected}
C {lab_pin.sym} 2920 -30 0 1 {name=l34c lab=DLB}
C {lab_pin.sym} 2920 -60 0 1 {name=l34d lab=VDD}
