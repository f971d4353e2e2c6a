v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA-64 8:1 column mux, write driver and data-line keeper} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/type_cells64.py; edit the table there} 0 -370 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=BL0}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=BL1}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=BL2}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=BL3}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=BL4}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=BL5}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=BL6}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=BL7}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=BLB0}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=BLB1}
C {iopin.sym} -300 0 0 0 {name=p11 lab=BLB2}
C {iopin.sym} -300 30 0 0 {name=p12 lab=BLB3}
C {iopin.sym} -300 60 0 0 {name=p13 lab=BLB4}
C {iopin.sym} -300 90 0 0 {name=p14 lab=BLB5}
C {iopin.sym} -300 120 0 0 {name=p15 lab=BLB6}
C {iopin.sym} -300 150 0 0 {name=p16 lab=BLB7}
C {iopin.sym} -300 180 0 0 {name=p17 lab=COL0}
C {iopin.sym} -300 210 0 0 {name=p18 lab=COL1}
C {iopin.sym} -300 240 0 0 {name=p19 lab=COL2}
C {iopin.sym} -300 270 0 0 {name=p20 lab=COL3}
C {iopin.sym} -300 300 0 0 {name=p21 lab=COL4}
C {iopin.sym} -300 330 0 0 {name=p22 lab=COL5}
C {iopin.sym} -300 360 0 0 {name=p23 lab=COL6}
C {iopin.sym} -300 390 0 0 {name=p24 lab=COL7}
C {iopin.sym} -300 420 0 0 {name=p25 lab=D}
C {iopin.sym} -300 450 0 0 {name=p26 lab=WE}
C {iopin.sym} -300 480 0 0 {name=p27 lab=WLEN}
C {iopin.sym} -300 510 0 0 {name=p28 lab=DL}
C {iopin.sym} -300 540 0 0 {name=p29 lab=DLB}
C {iopin.sym} -300 570 0 0 {name=p30 lab=VDD}
C {iopin.sym} -300 600 0 0 {name=p31 lab=VSS}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MNT0A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 50 0 1 {name=l3a lab=BL0}
C {lab_pin.sym} 80 80 0 0 {name=l3b lab=COL0}
C {lab_pin.sym} 120 110 0 1 {name=l3c lab=DL}
C {lab_pin.sym} 120 80 0 1 {name=l3d lab=VSS}
T {carries the write low level; 5x the access device} 160 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MPT0A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 190 0 1 {name=l4a lab=DL}
C {lab_pin.sym} 80 220 0 0 {name=l4b lab=col0_n}
C {lab_pin.sym} 120 250 0 1 {name=l4c lab=BL0}
C {lab_pin.sym} 120 220 0 1 {name=l4d lab=VDD}
T {carries the read split near VDD} 160 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=MNT0B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 330 0 1 {name=l5a lab=BLB0}
C {lab_pin.sym} 80 360 0 0 {name=l5b lab=COL0}
C {lab_pin.sym} 120 390 0 1 {name=l5c lab=DLB}
C {lab_pin.sym} 120 360 0 1 {name=l5d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MPT0B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 470 0 1 {name=l6a lab=DLB}
C {lab_pin.sym} 80 500 0 0 {name=l6b lab=col0_n}
C {lab_pin.sym} 120 530 0 1 {name=l6c lab=BLB0}
C {lab_pin.sym} 120 500 0 1 {name=l6d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MNC1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 610 0 1 {name=l7a lab=col1_n}
C {lab_pin.sym} 80 640 0 0 {name=l7b lab=COL1}
C {lab_pin.sym} 120 670 0 1 {name=l7c lab=VSS}
C {lab_pin.sym} 120 640 0 1 {name=l7d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 780 0 0 {name=MPC1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 120 750 0 1 {name=l8a lab=VDD}
C {lab_pin.sym} 80 780 0 0 {name=l8b lab=COL1}
C {lab_pin.sym} 120 810 0 1 {name=l8c lab=col1_n}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MNC2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 330 0 1 {name=l13a lab=col2_n}
C {lab_pin.sym} 780 360 0 0 {name=l13b lab=COL2}
C {lab_pin.sym} 820 390 0 1 {name=l13c lab=VSS}
C {lab_pin.sym} 820 360 0 1 {name=l13d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPC2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 470 0 1 {name=l14a lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=l14b lab=COL2}
C {lab_pin.sym} 820 530 0 1 {name=l14c lab=col2_n}
C {lab_pin.sym} 820 500 0 1 {name=l14d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MNT2A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 610 0 1 {name=l15a lab=BL2}
C {lab_pin.sym} 780 640 0 0 {name=l15b lab=COL2}
C {lab_pin.sym} 820 670 0 1 {name=l15c lab=DL}
C {lab_pin.sym} 820 640 0 1 {name=l15d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MPT2A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 750 0 1 {name=l16a lab=DL}
C {lab_pin.sym} 780 780 0 0 {name=l16b lab=col2_n}
C {lab_pin.sym} 820 810 0 1 {name=l16c lab=BL2}
C {lab_pin.sym} 820 780 0 1 {name=l16d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MNT2B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 -230 0 1 {name=l17a lab=BLB2}
C {lab_pin.sym} 1480 -200 0 0 {name=l17b lab=COL2}
C {lab_pin.sym} 1520 -170 0 1 {name=l17c lab=DLB}
C {lab_pin.sym} 1520 -200 0 1 {name=l17d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MPT2B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 -90 0 1 {name=l18a lab=DLB}
C {lab_pin.sym} 1480 -60 0 0 {name=l18b lab=col2_n}
C {lab_pin.sym} 1520 -30 0 1 {name=l18c lab=BLB2}
C {lab_pin.sym} 1520 -60 0 1 {name=l18d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=MNC3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 50 0 1 {name=l19a lab=col3_n}
C {lab_pin.sym} 1480 80 0 0 {name=l19b lab=COL3}
C {lab_pin.sym} 1520 110 0 1 {name=l19c lab=VSS}
C {lab_pin.sym} 1520 80 0 1 {name=l19d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=MPC3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 190 0 1 {name=l20a lab=VDD}
C {lab_pin.sym} 1480 220 0 0 {name=l20b lab=COL3}
C {lab_pin.sym} 1520 250 0 1 {name=l20c lab=col3_n}
C {lab_pin.sym} 1520 220 0 1 {name=l20d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MNT3A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 330 0 1 {name=l21a lab=BL3}
C {lab_pin.sym} 1480 360 0 0 {name=l21b lab=COL3}
C {lab_pin.sym} 1520 390 0 1 {name=l21c lab=DL}
C {lab_pin.sym} 1520 360 0 1 {name=l21d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPT3A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 470 0 1 {name=l22a lab=DL}
C {lab_pin.sym} 1480 500 0 0 {name=l22b lab=col3_n}
C {lab_pin.sym} 1520 530 0 1 {name=l22c lab=BL3}
C {lab_pin.sym} 1520 500 0 1 {name=l22d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=MNT3B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 610 0 1 {name=l23a lab=BLB3}
C {lab_pin.sym} 1480 640 0 0 {name=l23b lab=COL3}
C {lab_pin.sym} 1520 670 0 1 {name=l23c lab=DLB}
C {lab_pin.sym} 1520 640 0 1 {name=l23d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MPT3B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 750 0 1 {name=l24a lab=DLB}
C {lab_pin.sym} 1480 780 0 0 {name=l24b lab=col3_n}
C {lab_pin.sym} 1520 810 0 1 {name=l24c lab=BLB3}
C {lab_pin.sym} 1520 780 0 1 {name=l24d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MNC4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 -230 0 1 {name=l25a lab=col4_n}
C {lab_pin.sym} 2180 -200 0 0 {name=l25b lab=COL4}
C {lab_pin.sym} 2220 -170 0 1 {name=l25c lab=VSS}
C {lab_pin.sym} 2220 -200 0 1 {name=l25d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -60 0 0 {name=MPC4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 -90 0 1 {name=l26a lab=VDD}
C {lab_pin.sym} 2180 -60 0 0 {name=l26b lab=COL4}
C {lab_pin.sym} 2220 -30 0 1 {name=l26c lab=col4_n}
C {lab_pin.sym} 2220 -60 0 1 {name=l26d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 80 0 0 {name=MNT4A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2220 50 0 1 {name=l27a lab=BL4}
C {lab_pin.sym} 2180 80 0 0 {name=l27b lab=COL4}
C {lab_pin.sym} 2220 110 0 1 {name=l27c lab=DL}
C {lab_pin.sym} 2220 80 0 1 {name=l27d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 220 0 0 {name=MPT4A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2220 190 0 1 {name=l28a lab=DL}
C {lab_pin.sym} 2180 220 0 0 {name=l28b lab=col4_n}
C {lab_pin.sym} 2220 250 0 1 {name=l28c lab=BL4}
C {lab_pin.sym} 2220 220 0 1 {name=l28d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 360 0 0 {name=MNT4B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2220 330 0 1 {name=l29a lab=BLB4}
C {lab_pin.sym} 2180 360 0 0 {name=l29b lab=COL4}
C {lab_pin.sym} 2220 390 0 1 {name=l29c lab=DLB}
C {lab_pin.sym} 2220 360 0 1 {name=l29d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MPT4B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2220 470 0 1 {name=l30a lab=DLB}
C {lab_pin.sym} 2180 500 0 0 {name=l30b lab=col4_n}
C {lab_pin.sym} 2220 530 0 1 {name=l30c lab=BLB4}
C {lab_pin.sym} 2220 500 0 1 {name=l30d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 640 0 0 {name=MNC5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 610 0 1 {name=l31a lab=col5_n}
C {lab_pin.sym} 2180 640 0 0 {name=l31b lab=COL5}
C {lab_pin.sym} 2220 670 0 1 {name=l31c lab=VSS}
C {lab_pin.sym} 2220 640 0 1 {name=l31d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 780 0 0 {name=MPC5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 750 0 1 {name=l32a lab=VDD}
C {lab_pin.sym} 2180 780 0 0 {name=l32b lab=COL5}
C {lab_pin.sym} 2220 810 0 1 {name=l32c lab=col5_n}
C {lab_pin.sym} 2220 780 0 1 {name=l32d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -200 0 0 {name=MNT5A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2920 -230 0 1 {name=l33a lab=BL5}
C {lab_pin.sym} 2880 -200 0 0 {name=l33b lab=COL5}
C {lab_pin.sym} 2920 -170 0 1 {name=l33c lab=DL}
C {lab_pin.sym} 2920 -200 0 1 {name=l33d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -60 0 0 {name=MPT5A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2920 -90 0 1 {name=l34a lab=DL}
C {lab_pin.sym} 2880 -60 0 0 {name=l34b lab=col5_n}
C {lab_pin.sym} 2920 -30 0 1 {name=l34c lab=BL5}
C {lab_pin.sym} 2920 -60 0 1 {name=l34d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 80 0 0 {name=MNT5B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2920 50 0 1 {name=l35a lab=BLB5}
C {lab_pin.sym} 2880 80 0 0 {name=l35b lab=COL5}
C {lab_pin.sym} 2920 110 0 1 {name=l35c lab=DLB}
C {lab_pin.sym} 2920 80 0 1 {name=l35d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 220 0 0 {name=MPT5B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2920 190 0 1 {name=l36a lab=DLB}
C {lab_pin.sym} 2880 220 0 0 {name=l36b lab=col5_n}
C {lab_pin.sym} 2920 250 0 1 {name=l36c lab=BLB5}
C {lab_pin.sym} 2920 220 0 1 {name=l36d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 360 0 0 {name=MNC6 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 330 0 1 {name=l37a lab=col6_n}
C {lab_pin.sym} 2880 360 0 0 {name=l37b lab=COL6}
C {lab_pin.sym} 2920 390 0 1 {name=l37c lab=VSS}
C {lab_pin.sym} 2920 360 0 1 {name=l37d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 500 0 0 {name=MPC6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2920 470 0 1 {name=l38a lab=VDD}
C {lab_pin.sym} 2880 500 0 0 {name=l38b lab=COL6}
C {lab_pin.sym} 2920 530 0 1 {name=l38c lab=col6_n}
C {lab_pin.sym} 2920 500 0 1 {name=l38d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 640 0 0 {name=MNT6A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2920 610 0 1 {name=l39a lab=BL6}
C {lab_pin.sym} 2880 640 0 0 {name=l39b lab=COL6}
C {lab_pin.sym} 2920 670 0 1 {name=l39c lab=DL}
C {lab_pin.sym} 2920 640 0 1 {name=l39d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 780 0 0 {name=MPT6A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2920 750 0 1 {name=l40a lab=DL}
C {lab_pin.sym} 2880 780 0 0 {name=l40b lab=col6_n}
C {lab_pin.sym} 2920 810 0 1 {name=l40c lab=BL6}
C {lab_pin.sym} 2920 780 0 1 {name=l40d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=MNT6B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 -230 0 1 {name=l41a lab=BLB6}
C {lab_pin.sym} 3580 -200 0 0 {name=l41b lab=COL6}
C {lab_pin.sym} 3620 -170 0 1 {name=l41c lab=DLB}
C {lab_pin.sym} 3620 -200 0 1 {name=l41d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -60 0 0 {name=MPT6B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 -90 0 1 {name=l42a lab=DLB}
C {lab_pin.sym} 3580 -60 0 0 {name=l42b lab=col6_n}
C {lab_pin.sym} 3620 -30 0 1 {name=l42c lab=BLB6}
C {lab_pin.sym} 3620 -60 0 1 {name=l42d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 80 0 0 {name=MNC7 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 50 0 1 {name=l43a lab=col7_n}
C {lab_pin.sym} 3580 80 0 0 {name=l43b lab=COL7}
C {lab_pin.sym} 3620 110 0 1 {name=l43c lab=VSS}
C {lab_pin.sym} 3620 80 0 1 {name=l43d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 220 0 0 {name=MPC7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3620 190 0 1 {name=l44a lab=VDD}
C {lab_pin.sym} 3580 220 0 0 {name=l44b lab=COL7}
C {lab_pin.sym} 3620 250 0 1 {name=l44c lab=col7_n}
C {lab_pin.sym} 3620 220 0 1 {name=l44d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 360 0 0 {name=MNT7A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 330 0 1 {name=l45a lab=BL7}
C {lab_pin.sym} 3580 360 0 0 {name=l45b lab=COL7}
C {lab_pin.sym} 3620 390 0 1 {name=l45c lab=DL}
C {lab_pin.sym} 3620 360 0 1 {name=l45d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 500 0 0 {name=MPT7A l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 470 0 1 {name=l46a lab=DL}
C {lab_pin.sym} 3580 500 0 0 {name=l46b lab=col7_n}
C {lab_pin.sym} 3620 530 0 1 {name=l46c lab=BL7}
C {lab_pin.sym} 3620 500 0 1 {name=l46d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 640 0 0 {name=MNT7B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 610 0 1 {name=l47a lab=BLB7}
C {lab_pin.sym} 3580 640 0 0 {name=l47b lab=COL7}
C {lab_pin.sym} 3620 670 0 1 {name=l47c lab=DLB}
C {lab_pin.sym} 3620 640 0 1 {name=l47d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 780 0 0 {name=MPT7B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 750 0 1 {name=l48a lab=DLB}
C {lab_pin.sym} 3580 780 0 0 {name=l48b lab=col7_n}
C {lab_pin.sym} 3620 810 0 1 {name=l48c lab=BLB7}
C {lab_pin.sym} 3620 780 0 1 {name=l48d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -200 0 0 {name=MNEa l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 4320 -230 0 1 {name=l49a lab=wen_n}
C {lab_pin.sym} 4280 -200 0 0 {name=l49b lab=WE}
C {lab_pin.sym} 4320 -170 0 1 {name=l49c lab=sE_0}
C {lab_pin.sym} 4320 -200 0 1 {name=l49d lab=VSS}
T {write only while WLEN is high} 4360 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -60 0 0 {name=MNEb l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 4320 -90 0 1 {name=l50a lab=sE_0}
C {lab_pin.sym} 4280 -60 0 0 {name=l50b lab=WLEN}
C {lab_pin.sym} 4320 -30 0 1 {name=l50c lab=VSS}
C {lab_pin.sym} 4320 -60 0 1 {name=l50d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 80 0 0 {name=MPEa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4320 50 0 1 {name=l51a lab=VDD}
C {lab_pin.sym} 4280 80 0 0 {name=l51b lab=WE}
C {lab_pin.sym} 4320 110 0 1 {name=l51c lab=wen_n}
C {lab_pin.sym} 4320 80 0 1 {name=l51d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 220 0 0 {name=MPEb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4320 190 0 1 {name=l52a lab=VDD}
C {lab_pin.sym} 4280 220 0 0 {name=l52b lab=WLEN}
C {lab_pin.sym} 4320 250 0 1 {name=l52c lab=wen_n}
C {lab_pin.sym} 4320 220 0 1 {name=l52d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 360 0 0 {name=MND l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4320 330 0 1 {name=l53a lab=d_n}
C {lab_pin.sym} 4280 360 0 0 {name=l53b lab=D}
C {lab_pin.sym} 4320 390 0 1 {name=l53c lab=VSS}
C {lab_pin.sym} 4320 360 0 1 {name=l53d lab=VSS}
T {drives one NOR input} 4360 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 500 0 0 {name=MPD l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4320 470 0 1 {name=l54a lab=VDD}
C {lab_pin.sym} 4280 500 0 0 {name=l54b lab=D}
C {lab_pin.sym} 4320 530 0 1 {name=l54c lab=d_n}
C {lab_pin.sym} 4320 500 0 1 {name=l54d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 640 0 0 {name=MPLa l=0.13u w=1.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.612p ps=4.28u pd=4.28u}
C {lab_pin.sym} 4320 610 0 1 {name=l55a lab=VDD}
C {lab_pin.sym} 4280 640 0 0 {name=l55b lab=D}
C {lab_pin.sym} 4320 670 0 1 {name=l55c lab=sL_0}
C {lab_pin.sym} 4320 640 0 1 {name=l55d lab=VDD}
T {gate of the DL pull-down} 4360 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 780 0 0 {name=MPLb l=0.13u w=1.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.612p ps=4.28u pd=4.28u}
C {lab_pin.sym} 4320 750 0 1 {name=l56a lab=sL_0}
C {lab_pin.sym} 4280 780 0 0 {name=l56b lab=wen_n}
C {lab_pin.sym} 4320 810 0 1 {name=l56c lab=pull_dl}
C {lab_pin.sym} 4320 780 0 1 {name=l56d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -200 0 0 {name=MNLa l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 5020 -230 0 1 {name=l57a lab=pull_dl}
C {lab_pin.sym} 4980 -200 0 0 {name=l57b lab=D}
C {lab_pin.sym} 5020 -170 0 1 {name=l57c lab=VSS}
C {lab_pin.sym} 5020 -200 0 1 {name=l57d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -60 0 0 {name=MNLb l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 5020 -90 0 1 {name=l58a lab=pull_dl}
C {lab_pin.sym} 4980 -60 0 0 {name=l58b lab=wen_n}
C {lab_pin.sym} 5020 -30 0 1 {name=l58c lab=VSS}
C {lab_pin.sym} 5020 -60 0 1 {name=l58d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 80 0 0 {name=MPRa l=0.13u w=1.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.612p ps=4.28u pd=4.28u}
C {lab_pin.sym} 5020 50 0 1 {name=l59a lab=VDD}
C {lab_pin.sym} 4980 80 0 0 {name=l59b lab=d_n}
C {lab_pin.sym} 5020 110 0 1 {name=l59c lab=sR_0}
C {lab_pin.sym} 5020 80 0 1 {name=l59d lab=VDD}
T {gate of the DLB pull-down} 5060 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 220 0 0 {name=MPRb l=0.13u w=1.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.612p ps=4.28u pd=4.28u}
C {lab_pin.sym} 5020 190 0 1 {name=l60a lab=sR_0}
C {lab_pin.sym} 4980 220 0 0 {name=l60b lab=wen_n}
C {lab_pin.sym} 5020 250 0 1 {name=l60c lab=pull_dlb}
C {lab_pin.sym} 5020 220 0 1 {name=l60d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 360 0 0 {name=MNRa l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 5020 330 0 1 {name=l61a lab=pull_dlb}
C {lab_pin.sym} 4980 360 0 0 {name=l61b lab=d_n}
C {lab_pin.sym} 5020 390 0 1 {name=l61c lab=VSS}
C {lab_pin.sym} 5020 360 0 1 {name=l61d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 500 0 0 {name=MNRb l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 5020 470 0 1 {name=l62a lab=pull_dlb}
C {lab_pin.sym} 4980 500 0 0 {name=l62b lab=wen_n}
C {lab_pin.sym} 5020 530 0 1 {name=l62c lab=VSS}
C {lab_pin.sym} 5020 500 0 1 {name=l62d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 640 0 0 {name=MW1 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 5020 610 0 1 {name=l63a lab=DL}
C {lab_pin.sym} 4980 640 0 0 {name=l63b lab=pull_dl}
C {lab_pin.sym} 5020 670 0 1 {name=l63c lab=VSS}
C {lab_pin.sym} 5020 640 0 1 {name=l63d lab=VSS}
T {a 64-cell bitline and eight gates' junctions, about 2.5x the 16-cell load} 5060 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 780 0 0 {name=MW2 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 5020 750 0 1 {name=l64a lab=DLB}
C {lab_pin.sym} 4980 780 0 0 {name=l64b lab=pull_dlb}
C {lab_pin.sym} 5020 810 0 1 {name=l64c lab=VSS}
C {lab_pin.sym} 5020 780 0 1 {name=l64d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -200 0 0 {name=MPNAa l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 5720 -230 0 1 {name=l65a lab=VDD}
C {lab_pin.sym} 5680 -200 0 0 {name=l65b lab=COL0}
C {lab_pin.sym} 5720 -170 0 1 {name=l65c lab=sNA_0}
C {lab_pin.sym} 5720 -200 0 1 {name=l65d lab=VDD}
T {low while a select of 0 to 3 is high} 5760 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -60 0 0 {name=MPNAb l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 5720 -90 0 1 {name=l66a lab=sNA_0}
C {lab_pin.sym} 5680 -60 0 0 {name=l66b lab=COL1}
C {lab_pin.sym} 5720 -30 0 1 {name=l66c lab=sNA_1}
C {lab_pin.sym} 5720 -60 0 1 {name=l66d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 80 0 0 {name=MPNAc l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 5720 50 0 1 {name=l67a lab=sNA_1}
C {lab_pin.sym} 5680 80 0 0 {name=l67b lab=COL2}
C {lab_pin.sym} 5720 110 0 1 {name=l67c lab=sNA_2}
C {lab_pin.sym} 5720 80 0 1 {name=l67d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 220 0 0 {name=MPNAd l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 5720 190 0 1 {name=l68a lab=sNA_2}
C {lab_pin.sym} 5680 220 0 0 {name=l68b lab=COL3}
C {lab_pin.sym} 5720 250 0 1 {name=l68c lab=none_a}
C {lab_pin.sym} 5720 220 0 1 {name=l68d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 360 0 0 {name=MNNAa l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5720 330 0 1 {name=l69a lab=none_a}
C {lab_pin.sym} 5680 360 0 0 {name=l69b lab=COL0}
C {lab_pin.sym} 5720 390 0 1 {name=l69c lab=VSS}
C {lab_pin.sym} 5720 360 0 1 {name=l69d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 500 0 0 {name=MNNAb l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5720 470 0 1 {name=l70a lab=none_a}
C {lab_pin.sym} 5680 500 0 0 {name=l70b lab=COL1}
C {lab_pin.sym} 5720 530 0 1 {name=l70c lab=VSS}
C {lab_pin.sym} 5720 500 0 1 {name=l70d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 640 0 0 {name=MNNAc l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5720 610 0 1 {name=l71a lab=none_a}
C {lab_pin.sym} 5680 640 0 0 {name=l71b lab=COL2}
C {lab_pin.sym} 5720 670 0 1 {name=l71c lab=VSS}
C {lab_pin.sym} 5720 640 0 1 {name=l71d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 780 0 0 {name=MNNAd l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5720 750 0 1 {name=l72a lab=none_a}
C {lab_pin.sym} 5680 780 0 0 {name=l72b lab=COL3}
C {lab_pin.sym} 5720 810 0 1 {name=l72c lab=VSS}
C {lab_pin.sym} 5720 780 0 1 {name=l72d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -200 0 0 {name=MPNBa l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 6420 -230 0 1 {name=l73a lab=VDD}
C {lab_pin.sym} 6380 -200 0 0 {name=l73b lab=COL4}
C {lab_pin.sym} 6420 -170 0 1 {name=l73c lab=sNB_0}
C {lab_pin.sym} 6420 -200 0 1 {name=l73d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -60 0 0 {name=MPNBb l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 6420 -90 0 1 {name=l74a lab=sNB_0}
C {lab_pin.sym} 6380 -60 0 0 {name=l74b lab=COL5}
C {lab_pin.sym} 6420 -30 0 1 {name=l74c lab=sNB_1}
C {lab_pin.sym} 6420 -60 0 1 {name=l74d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 80 0 0 {name=MPNBc l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 6420 50 0 1 {name=l75a lab=sNB_1}
C {lab_pin.sym} 6380 80 0 0 {name=l75b lab=COL6}
C {lab_pin.sym} 6420 110 0 1 {name=l75c lab=sNB_2}
C {lab_pin.sym} 6420 80 0 1 {name=l75d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 220 0 0 {name=MPNBd l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 6420 190 0 1 {name=l76a lab=sNB_2}
C {lab_pin.sym} 6380 220 0 0 {name=l76b lab=COL7}
C {lab_pin.sym} 6420 250 0 1 {name=l76c lab=none_b}
C {lab_pin.sym} 6420 220 0 1 {name=l76d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 360 0 0 {name=MNNBa l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 6420 330 0 1 {name=l77a lab=none_b}
C {lab_pin.sym} 6380 360 0 0 {name=l77b lab=COL4}
C {lab_pin.sym} 6420 390 0 1 {name=l77c lab=VSS}
C {lab_pin.sym} 6420 360 0 1 {name=l77d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 500 0 0 {name=MNNBb l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 6420 470 0 1 {name=l78a lab=none_b}
C {lab_pin.sym} 6380 500 0 0 {name=l78b lab=COL5}
C {lab_pin.sym} 6420 530 0 1 {name=l78c lab=VSS}
C {lab_pin.sym} 6420 500 0 1 {name=l78d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 640 0 0 {name=MNNBc l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 6420 610 0 1 {name=l79a lab=none_b}
C {lab_pin.sym} 6380 640 0 0 {name=l79b lab=COL6}
C {lab_pin.sym} 6420 670 0 1 {name=l79c lab=VSS}
C {lab_pin.sym} 6420 640 0 1 {name=l79d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 780 0 0 {name=MNNBd l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 6420 750 0 1 {name=l80a lab=none_b}
C {lab_pin.sym} 6380 780 0 0 {name=l80b lab=COL7}
C {lab_pin.sym} 6420 810 0 1 {name=l80c lab=VSS}
C {lab_pin.sym} 6420 780 0 1 {name=l80d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 -200 0 0 {name=MNKa l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 7120 -230 0 1 {name=l81a lab=selected}
C {lab_pin.sym} 7080 -200 0 0 {name=l81b lab=none_a}
C {lab_pin.sym} 7120 -170 0 1 {name=l81c lab=sK_0}
C {lab_pin.sym} 7120 -200 0 1 {name=l81d lab=VSS}
T {high while any gate is on} 7160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 -60 0 0 {name=MNKb l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 7120 -90 0 1 {name=l82a lab=sK_0}
C {lab_pin.sym} 7080 -60 0 0 {name=l82b lab=none_b}
C {lab_pin.sym} 7120 -30 0 1 {name=l82c lab=VSS}
C {lab_pin.sym} 7120 -60 0 1 {name=l82d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 80 0 0 {name=MPKa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 7120 50 0 1 {name=l83a lab=VDD}
C {lab_pin.sym} 7080 80 0 0 {name=l83b lab=none_a}
C {lab_pin.sym} 7120 110 0 1 {name=l83c lab=selected}
C {lab_pin.sym} 7120 80 0 1 {name=l83d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 220 0 0 {name=MPKb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 7120 190 0 1 {name=l84a lab=VDD}
C {lab_pin.sym} 7080 220 0 0 {name=l84b lab=none_b}
C {lab_pin.sym} 7120 250 0 1 {name=l84c lab=selected}
C {lab_pin.sym} 7120 220 0 1 {name=l84d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 360 0 0 {name=MK1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 7120 330 0 1 {name=l85a lab=VDD}
C {lab_pin.sym} 7080 360 0 0 {name=l85b lab=selected}
C {lab_pin.sym} 7120 390 0 1 {name=l85c lab=DL}
C {lab_pin.sym} 7120 360 0 1 {name=l85d lab=VDD}
T {holds DL at VDD in retention; a floating DL drifts to mid-rail at slow and opens the sense inverters} 7160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 500 0 0 {name=MK2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 7120 470 0 1 {name=l86a lab=VDD}
C {lab_pin.sym} 7080 500 0 0 {name=l86b lab=selected}
C {lab_pin.sym} 7120 530 0 1 {name=l86c lab=DLB}
C {lab_pin.sym} 7120 500 0 1 {name=l86d lab=VDD}
