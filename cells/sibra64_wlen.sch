v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA-64 self-timed wordline enable and precharge timing} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/type_cells64.py; edit the table there} 0 -370 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=CLK}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=EN}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=WEN}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=ISO}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=RREQ_N}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=WLEN}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=STOP}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=PRE}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MNR1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 -230 0 1 {name=l1a lab=r1}
C {lab_pin.sym} 80 -200 0 0 {name=l1b lab=CLK}
C {lab_pin.sym} 120 -170 0 1 {name=l1c lab=VSS}
C {lab_pin.sym} 120 -200 0 1 {name=l1d lab=VSS}
T {replica of the flip-flop clock-to-Q path} 160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MPR1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 120 -90 0 1 {name=l2a lab=VDD}
C {lab_pin.sym} 80 -60 0 0 {name=l2b lab=CLK}
C {lab_pin.sym} 120 -30 0 1 {name=l2c lab=r1}
C {lab_pin.sym} 120 -60 0 1 {name=l2d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MNR2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 50 0 1 {name=l3a lab=r2}
C {lab_pin.sym} 80 80 0 0 {name=l3b lab=r1}
C {lab_pin.sym} 120 110 0 1 {name=l3c lab=VSS}
C {lab_pin.sym} 120 80 0 1 {name=l3d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MPR2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 120 190 0 1 {name=l4a lab=VDD}
C {lab_pin.sym} 80 220 0 0 {name=l4b lab=r1}
C {lab_pin.sym} 120 250 0 1 {name=l4c lab=r2}
C {lab_pin.sym} 120 220 0 1 {name=l4d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=MNR3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 330 0 1 {name=l5a lab=r3}
C {lab_pin.sym} 80 360 0 0 {name=l5b lab=r2}
C {lab_pin.sym} 120 390 0 1 {name=l5c lab=VSS}
C {lab_pin.sym} 120 360 0 1 {name=l5d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MPR3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 120 470 0 1 {name=l6a lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l6b lab=r2}
C {lab_pin.sym} 120 530 0 1 {name=l6c lab=r3}
C {lab_pin.sym} 120 500 0 1 {name=l6d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MNR4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 610 0 1 {name=l7a lab=r4}
C {lab_pin.sym} 80 640 0 0 {name=l7b lab=r3}
C {lab_pin.sym} 120 670 0 1 {name=l7c lab=VSS}
C {lab_pin.sym} 120 640 0 1 {name=l7d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 780 0 0 {name=MPR4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 120 750 0 1 {name=l8a lab=VDD}
C {lab_pin.sym} 80 780 0 0 {name=l8b lab=r3}
C {lab_pin.sym} 120 810 0 1 {name=l8c lab=r4}
C {lab_pin.sym} 120 780 0 1 {name=l8d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNR5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 -230 0 1 {name=l9a lab=r5}
C {lab_pin.sym} 780 -200 0 0 {name=l9b lab=r4}
C {lab_pin.sym} 820 -170 0 1 {name=l9c lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l9d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MPR5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 -90 0 1 {name=l10a lab=VDD}
C {lab_pin.sym} 780 -60 0 0 {name=l10b lab=r4}
C {lab_pin.sym} 820 -30 0 1 {name=l10c lab=r5}
C {lab_pin.sym} 820 -60 0 1 {name=l10d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MNR6 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 50 0 1 {name=l11a lab=r6}
C {lab_pin.sym} 780 80 0 0 {name=l11b lab=r5}
C {lab_pin.sym} 820 110 0 1 {name=l11c lab=VSS}
C {lab_pin.sym} 820 80 0 1 {name=l11d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 220 0 0 {name=MPR6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 190 0 1 {name=l12a lab=VDD}
C {lab_pin.sym} 780 220 0 0 {name=l12b lab=r5}
C {lab_pin.sym} 820 250 0 1 {name=l12c lab=r6}
C {lab_pin.sym} 820 220 0 1 {name=l12d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MNR7 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 330 0 1 {name=l13a lab=r7}
C {lab_pin.sym} 780 360 0 0 {name=l13b lab=r6}
C {lab_pin.sym} 820 390 0 1 {name=l13c lab=VSS}
C {lab_pin.sym} 820 360 0 1 {name=l13d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPR7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 470 0 1 {name=l14a lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=l14b lab=r6}
C {lab_pin.sym} 820 530 0 1 {name=l14c lab=r7}
C {lab_pin.sym} 820 500 0 1 {name=l14d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MNR8 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 610 0 1 {name=l15a lab=r8}
C {lab_pin.sym} 780 640 0 0 {name=l15b lab=r7}
C {lab_pin.sym} 820 670 0 1 {name=l15c lab=VSS}
C {lab_pin.sym} 820 640 0 1 {name=l15d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MPR8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 750 0 1 {name=l16a lab=VDD}
C {lab_pin.sym} 780 780 0 0 {name=l16b lab=r7}
C {lab_pin.sym} 820 810 0 1 {name=l16c lab=r8}
C {lab_pin.sym} 820 780 0 1 {name=l16d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MNR9 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 -230 0 1 {name=l17a lab=r9}
C {lab_pin.sym} 1480 -200 0 0 {name=l17b lab=r8}
C {lab_pin.sym} 1520 -170 0 1 {name=l17c lab=VSS}
C {lab_pin.sym} 1520 -200 0 1 {name=l17d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MPR9 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 -90 0 1 {name=l18a lab=VDD}
C {lab_pin.sym} 1480 -60 0 0 {name=l18b lab=r8}
C {lab_pin.sym} 1520 -30 0 1 {name=l18c lab=r9}
C {lab_pin.sym} 1520 -60 0 1 {name=l18d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=MNR10 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 50 0 1 {name=l19a lab=r10}
C {lab_pin.sym} 1480 80 0 0 {name=l19b lab=r9}
C {lab_pin.sym} 1520 110 0 1 {name=l19c lab=VSS}
C {lab_pin.sym} 1520 80 0 1 {name=l19d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=MPR10 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 190 0 1 {name=l20a lab=VDD}
C {lab_pin.sym} 1480 220 0 0 {name=l20b lab=r9}
C {lab_pin.sym} 1520 250 0 1 {name=l20c lab=r10}
C {lab_pin.sym} 1520 220 0 1 {name=l20d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MNR11 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 330 0 1 {name=l21a lab=r11}
C {lab_pin.sym} 1480 360 0 0 {name=l21b lab=r10}
C {lab_pin.sym} 1520 390 0 1 {name=l21c lab=VSS}
C {lab_pin.sym} 1520 360 0 1 {name=l21d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPR11 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 470 0 1 {name=l22a lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l22b lab=r10}
C {lab_pin.sym} 1520 530 0 1 {name=l22c lab=r11}
C {lab_pin.sym} 1520 500 0 1 {name=l22d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=MNR12 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 610 0 1 {name=l23a lab=r12}
C {lab_pin.sym} 1480 640 0 0 {name=l23b lab=r11}
C {lab_pin.sym} 1520 670 0 1 {name=l23c lab=VSS}
C {lab_pin.sym} 1520 640 0 1 {name=l23d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MPR12 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 750 0 1 {name=l24a lab=VDD}
C {lab_pin.sym} 1480 780 0 0 {name=l24b lab=r11}
C {lab_pin.sym} 1520 810 0 1 {name=l24c lab=r12}
C {lab_pin.sym} 1520 780 0 1 {name=l24d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MNRNa l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2220 -230 0 1 {name=l25a lab=r_nand}
C {lab_pin.sym} 2180 -200 0 0 {name=l25b lab=r12}
C {lab_pin.sym} 2220 -170 0 1 {name=l25c lab=sRN_0}
C {lab_pin.sym} 2220 -200 0 1 {name=l25d lab=VSS}
T {replica of the predecode NAND2} 2260 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -60 0 0 {name=MNRNb l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2220 -90 0 1 {name=l26a lab=sRN_0}
C {lab_pin.sym} 2180 -60 0 0 {name=l26b lab=VDD}
C {lab_pin.sym} 2220 -30 0 1 {name=l26c lab=VSS}
C {lab_pin.sym} 2220 -60 0 1 {name=l26d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 80 0 0 {name=MPRNa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 50 0 1 {name=l27a lab=VDD}
C {lab_pin.sym} 2180 80 0 0 {name=l27b lab=r12}
C {lab_pin.sym} 2220 110 0 1 {name=l27c lab=r_nand}
C {lab_pin.sym} 2220 80 0 1 {name=l27d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 220 0 0 {name=MPRNb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 190 0 1 {name=l28a lab=VDD}
C {lab_pin.sym} 2180 220 0 0 {name=l28b lab=VDD}
C {lab_pin.sym} 2220 250 0 1 {name=l28c lab=r_nand}
C {lab_pin.sym} 2220 220 0 1 {name=l28d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 360 0 0 {name=MNRI l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 330 0 1 {name=l29a lab=clkd}
C {lab_pin.sym} 2180 360 0 0 {name=l29b lab=r_nand}
C {lab_pin.sym} 2220 390 0 1 {name=l29c lab=VSS}
C {lab_pin.sym} 2220 360 0 1 {name=l29d lab=VSS}
T {replica of the predecode driver} 2260 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MPRI l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 470 0 1 {name=l30a lab=VDD}
C {lab_pin.sym} 2180 500 0 0 {name=l30b lab=r_nand}
C {lab_pin.sym} 2220 530 0 1 {name=l30c lab=clkd}
C {lab_pin.sym} 2220 500 0 1 {name=l30d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 640 0 0 {name=MNEa l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 610 0 1 {name=l31a lab=wlen_n}
C {lab_pin.sym} 2180 640 0 0 {name=l31b lab=CLK}
C {lab_pin.sym} 2220 670 0 1 {name=l31c lab=sE_0}
C {lab_pin.sym} 2220 640 0 1 {name=l31d lab=VSS}
T {CLK in the stack so the enable still ends with CLK} 2260 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 780 0 0 {name=MNEb l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 750 0 1 {name=l32a lab=sE_0}
C {lab_pin.sym} 2180 780 0 0 {name=l32b lab=clkd}
C {lab_pin.sym} 2220 810 0 1 {name=l32c lab=sE_1}
C {lab_pin.sym} 2220 780 0 1 {name=l32d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -200 0 0 {name=MNEc l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2920 -230 0 1 {name=l33a lab=sE_1}
C {lab_pin.sym} 2880 -200 0 0 {name=l33b lab=EN}
C {lab_pin.sym} 2920 -170 0 1 {name=l33c lab=sE_2}
C {lab_pin.sym} 2920 -200 0 1 {name=l33d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -60 0 0 {name=MNEd l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2920 -90 0 1 {name=l34a lab=sE_2}
C {lab_pin.sym} 2880 -60 0 0 {name=l34b lab=kill_n}
C {lab_pin.sym} 2920 -30 0 1 {name=l34c lab=VSS}
C {lab_pin.sym} 2920 -60 0 1 {name=l34d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 80 0 0 {name=MPEa l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2920 50 0 1 {name=l35a lab=VDD}
C {lab_pin.sym} 2880 80 0 0 {name=l35b lab=CLK}
C {lab_pin.sym} 2920 110 0 1 {name=l35c lab=wlen_n}
C {lab_pin.sym} 2920 80 0 1 {name=l35d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 220 0 0 {name=MPEb l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2920 190 0 1 {name=l36a lab=VDD}
C {lab_pin.sym} 2880 220 0 0 {name=l36b lab=clkd}
C {lab_pin.sym} 2920 250 0 1 {name=l36c lab=wlen_n}
C {lab_pin.sym} 2920 220 0 1 {name=l36d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 360 0 0 {name=MPEc l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2920 330 0 1 {name=l37a lab=VDD}
C {lab_pin.sym} 2880 360 0 0 {name=l37b lab=EN}
C {lab_pin.sym} 2920 390 0 1 {name=l37c lab=wlen_n}
C {lab_pin.sym} 2920 360 0 1 {name=l37d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 500 0 0 {name=MPEd l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2920 470 0 1 {name=l38a lab=VDD}
C {lab_pin.sym} 2880 500 0 0 {name=l38b lab=kill_n}
C {lab_pin.sym} 2920 530 0 1 {name=l38c lab=wlen_n}
C {lab_pin.sym} 2920 500 0 1 {name=l38d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 640 0 0 {name=MNWD l=0.13u w=4.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2920 610 0 1 {name=l39a lab=WLEN}
C {lab_pin.sym} 2880 640 0 0 {name=l39b lab=wlen_n}
C {lab_pin.sym} 2920 670 0 1 {name=l39c lab=VSS}
C {lab_pin.sym} 2920 640 0 1 {name=l39d lab=VSS}
T {8 CW gates, 8 write drivers, both timing chains and 645 um of wire} 2960 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 780 0 0 {name=MPWD l=0.13u w=8.00u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 2920 750 0 1 {name=l40a lab=VDD}
C {lab_pin.sym} 2880 780 0 0 {name=l40b lab=wlen_n}
C {lab_pin.sym} 2920 810 0 1 {name=l40c lab=WLEN}
C {lab_pin.sym} 2920 780 0 1 {name=l40d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=MNT1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 -230 0 1 {name=l41a lab=t1}
C {lab_pin.sym} 3580 -200 0 0 {name=l41b lab=WLEN}
C {lab_pin.sym} 3620 -170 0 1 {name=l41c lab=VSS}
C {lab_pin.sym} 3620 -200 0 1 {name=l41d lab=VSS}
T {16 stages outlast the wordline rise and the cell's flip in a write} 3660 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -60 0 0 {name=MPT1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3620 -90 0 1 {name=l42a lab=VDD}
C {lab_pin.sym} 3580 -60 0 0 {name=l42b lab=WLEN}
C {lab_pin.sym} 3620 -30 0 1 {name=l42c lab=t1}
C {lab_pin.sym} 3620 -60 0 1 {name=l42d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 80 0 0 {name=MNT2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 50 0 1 {name=l43a lab=t2}
C {lab_pin.sym} 3580 80 0 0 {name=l43b lab=t1}
C {lab_pin.sym} 3620 110 0 1 {name=l43c lab=VSS}
C {lab_pin.sym} 3620 80 0 1 {name=l43d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 220 0 0 {name=MPT2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3620 190 0 1 {name=l44a lab=VDD}
C {lab_pin.sym} 3580 220 0 0 {name=l44b lab=t1}
C {lab_pin.sym} 3620 250 0 1 {name=l44c lab=t2}
C {lab_pin.sym} 3620 220 0 1 {name=l44d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 360 0 0 {name=MNT3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 330 0 1 {name=l45a lab=t3}
C {lab_pin.sym} 3580 360 0 0 {name=l45b lab=t2}
C {lab_pin.sym} 3620 390 0 1 {name=l45c lab=VSS}
C {lab_pin.sym} 3620 360 0 1 {name=l45d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 500 0 0 {name=MPT3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3620 470 0 1 {name=l46a lab=VDD}
C {lab_pin.sym} 3580 500 0 0 {name=l46b lab=t2}
C {lab_pin.sym} 3620 530 0 1 {name=l46c lab=t3}
C {lab_pin.sym} 3620 500 0 1 {name=l46d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 640 0 0 {name=MNT4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 610 0 1 {name=l47a lab=t4}
C {lab_pin.sym} 3580 640 0 0 {name=l47b lab=t3}
C {lab_pin.sym} 3620 670 0 1 {name=l47c lab=VSS}
C {lab_pin.sym} 3620 640 0 1 {name=l47d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 780 0 0 {name=MPT4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3620 750 0 1 {name=l48a lab=VDD}
C {lab_pin.sym} 3580 780 0 0 {name=l48b lab=t3}
C {lab_pin.sym} 3620 810 0 1 {name=l48c lab=t4}
C {lab_pin.sym} 3620 780 0 1 {name=l48d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -200 0 0 {name=MNT5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4320 -230 0 1 {name=l49a lab=t5}
C {lab_pin.sym} 4280 -200 0 0 {name=l49b lab=t4}
C {lab_pin.sym} 4320 -170 0 1 {name=l49c lab=VSS}
C {lab_pin.sym} 4320 -200 0 1 {name=l49d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -60 0 0 {name=MPT5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4320 -90 0 1 {name=l50a lab=VDD}
C {lab_pin.sym} 4280 -60 0 0 {name=l50b lab=t4}
C {lab_pin.sym} 4320 -30 0 1 {name=l50c lab=t5}
C {lab_pin.sym} 4320 -60 0 1 {name=l50d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 80 0 0 {name=MNT6 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4320 50 0 1 {name=l51a lab=t6}
C {lab_pin.sym} 4280 80 0 0 {name=l51b lab=t5}
C {lab_pin.sym} 4320 110 0 1 {name=l51c lab=VSS}
C {lab_pin.sym} 4320 80 0 1 {name=l51d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 220 0 0 {name=MPT6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4320 190 0 1 {name=l52a lab=VDD}
C {lab_pin.sym} 4280 220 0 0 {name=l52b lab=t5}
C {lab_pin.sym} 4320 250 0 1 {name=l52c lab=t6}
C {lab_pin.sym} 4320 220 0 1 {name=l52d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 360 0 0 {name=MNT7 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4320 330 0 1 {name=l53a lab=t7}
C {lab_pin.sym} 4280 360 0 0 {name=l53b lab=t6}
C {lab_pin.sym} 4320 390 0 1 {name=l53c lab=VSS}
C {lab_pin.sym} 4320 360 0 1 {name=l53d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 500 0 0 {name=MPT7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4320 470 0 1 {name=l54a lab=VDD}
C {lab_pin.sym} 4280 500 0 0 {name=l54b lab=t6}
C {lab_pin.sym} 4320 530 0 1 {name=l54c lab=t7}
C {lab_pin.sym} 4320 500 0 1 {name=l54d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 640 0 0 {name=MNT8 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4320 610 0 1 {name=l55a lab=t8}
C {lab_pin.sym} 4280 640 0 0 {name=l55b lab=t7}
C {lab_pin.sym} 4320 670 0 1 {name=l55c lab=VSS}
C {lab_pin.sym} 4320 640 0 1 {name=l55d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 780 0 0 {name=MPT8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4320 750 0 1 {name=l56a lab=VDD}
C {lab_pin.sym} 4280 780 0 0 {name=l56b lab=t7}
C {lab_pin.sym} 4320 810 0 1 {name=l56c lab=t8}
C {lab_pin.sym} 4320 780 0 1 {name=l56d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -200 0 0 {name=MNT9 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5020 -230 0 1 {name=l57a lab=t9}
C {lab_pin.sym} 4980 -200 0 0 {name=l57b lab=t8}
C {lab_pin.sym} 5020 -170 0 1 {name=l57c lab=VSS}
C {lab_pin.sym} 5020 -200 0 1 {name=l57d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -60 0 0 {name=MPT9 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 5020 -90 0 1 {name=l58a lab=VDD}
C {lab_pin.sym} 4980 -60 0 0 {name=l58b lab=t8}
C {lab_pin.sym} 5020 -30 0 1 {name=l58c lab=t9}
C {lab_pin.sym} 5020 -60 0 1 {name=l58d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 80 0 0 {name=MNT10 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5020 50 0 1 {name=l59a lab=t10}
C {lab_pin.sym} 4980 80 0 0 {name=l59b lab=t9}
C {lab_pin.sym} 5020 110 0 1 {name=l59c lab=VSS}
C {lab_pin.sym} 5020 80 0 1 {name=l59d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 220 0 0 {name=MPT10 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 5020 190 0 1 {name=l60a lab=VDD}
C {lab_pin.sym} 4980 220 0 0 {name=l60b lab=t9}
C {lab_pin.sym} 5020 250 0 1 {name=l60c lab=t10}
C {lab_pin.sym} 5020 220 0 1 {name=l60d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 360 0 0 {name=MNT11 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5020 330 0 1 {name=l61a lab=t11}
C {lab_pin.sym} 4980 360 0 0 {name=l61b lab=t10}
C {lab_pin.sym} 5020 390 0 1 {name=l61c lab=VSS}
C {lab_pin.sym} 5020 360 0 1 {name=l61d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 500 0 0 {name=MPT11 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 5020 470 0 1 {name=l62a lab=VDD}
C {lab_pin.sym} 4980 500 0 0 {name=l62b lab=t10}
C {lab_pin.sym} 5020 530 0 1 {name=l62c lab=t11}
C {lab_pin.sym} 5020 500 0 1 {name=l62d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 640 0 0 {name=MNT12 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5020 610 0 1 {name=l63a lab=t12}
C {lab_pin.sym} 4980 640 0 0 {name=l63b lab=t11}
C {lab_pin.sym} 5020 670 0 1 {name=l63c lab=VSS}
C {lab_pin.sym} 5020 640 0 1 {name=l63d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 780 0 0 {name=MPT12 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 5020 750 0 1 {name=l64a lab=VDD}
C {lab_pin.sym} 4980 780 0 0 {name=l64b lab=t11}
C {lab_pin.sym} 5020 810 0 1 {name=l64c lab=t12}
C {lab_pin.sym} 5020 780 0 1 {name=l64d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -200 0 0 {name=MNT13 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5720 -230 0 1 {name=l65a lab=t13}
C {lab_pin.sym} 5680 -200 0 0 {name=l65b lab=t12}
C {lab_pin.sym} 5720 -170 0 1 {name=l65c lab=VSS}
C {lab_pin.sym} 5720 -200 0 1 {name=l65d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -60 0 0 {name=MPT13 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 5720 -90 0 1 {name=l66a lab=VDD}
C {lab_pin.sym} 5680 -60 0 0 {name=l66b lab=t12}
C {lab_pin.sym} 5720 -30 0 1 {name=l66c lab=t13}
C {lab_pin.sym} 5720 -60 0 1 {name=l66d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 80 0 0 {name=MNT14 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5720 50 0 1 {name=l67a lab=t14}
C {lab_pin.sym} 5680 80 0 0 {name=l67b lab=t13}
C {lab_pin.sym} 5720 110 0 1 {name=l67c lab=VSS}
C {lab_pin.sym} 5720 80 0 1 {name=l67d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 220 0 0 {name=MPT14 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 5720 190 0 1 {name=l68a lab=VDD}
C {lab_pin.sym} 5680 220 0 0 {name=l68b lab=t13}
C {lab_pin.sym} 5720 250 0 1 {name=l68c lab=t14}
C {lab_pin.sym} 5720 220 0 1 {name=l68d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 360 0 0 {name=MNT15 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5720 330 0 1 {name=l69a lab=t15}
C {lab_pin.sym} 5680 360 0 0 {name=l69b lab=t14}
C {lab_pin.sym} 5720 390 0 1 {name=l69c lab=VSS}
C {lab_pin.sym} 5720 360 0 1 {name=l69d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 500 0 0 {name=MPT15 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 5720 470 0 1 {name=l70a lab=VDD}
C {lab_pin.sym} 5680 500 0 0 {name=l70b lab=t14}
C {lab_pin.sym} 5720 530 0 1 {name=l70c lab=t15}
C {lab_pin.sym} 5720 500 0 1 {name=l70d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 640 0 0 {name=MNT16 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5720 610 0 1 {name=l71a lab=t16}
C {lab_pin.sym} 5680 640 0 0 {name=l71b lab=t15}
C {lab_pin.sym} 5720 670 0 1 {name=l71c lab=VSS}
C {lab_pin.sym} 5720 640 0 1 {name=l71d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 780 0 0 {name=MPT16 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 5720 750 0 1 {name=l72a lab=VDD}
C {lab_pin.sym} 5680 780 0 0 {name=l72b lab=t15}
C {lab_pin.sym} 5720 810 0 1 {name=l72c lab=t16}
C {lab_pin.sym} 5720 780 0 1 {name=l72d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -200 0 0 {name=MNWTa l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 6420 -230 0 1 {name=l73a lab=write_done_n}
C {lab_pin.sym} 6380 -200 0 0 {name=l73b lab=WEN}
C {lab_pin.sym} 6420 -170 0 1 {name=l73c lab=sWT_0}
C {lab_pin.sym} 6420 -200 0 1 {name=l73d lab=VSS}
T {write tracking only in writes} 6460 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -60 0 0 {name=MNWTb l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 6420 -90 0 1 {name=l74a lab=sWT_0}
C {lab_pin.sym} 6380 -60 0 0 {name=l74b lab=t16}
C {lab_pin.sym} 6420 -30 0 1 {name=l74c lab=VSS}
C {lab_pin.sym} 6420 -60 0 1 {name=l74d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 80 0 0 {name=MPWTa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 6420 50 0 1 {name=l75a lab=VDD}
C {lab_pin.sym} 6380 80 0 0 {name=l75b lab=WEN}
C {lab_pin.sym} 6420 110 0 1 {name=l75c lab=write_done_n}
C {lab_pin.sym} 6420 80 0 1 {name=l75d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 220 0 0 {name=MPWTb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 6420 190 0 1 {name=l76a lab=VDD}
C {lab_pin.sym} 6380 220 0 0 {name=l76b lab=t16}
C {lab_pin.sym} 6420 250 0 1 {name=l76c lab=write_done_n}
C {lab_pin.sym} 6420 220 0 1 {name=l76d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 360 0 0 {name=MNSBa l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 6420 330 0 1 {name=l77a lab=STOP}
C {lab_pin.sym} 6380 360 0 0 {name=l77b lab=RREQ_N}
C {lab_pin.sym} 6420 390 0 1 {name=l77c lab=sSB_0}
C {lab_pin.sym} 6420 360 0 1 {name=l77d lab=VSS}
T {high on a request and held by kill} 6460 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 500 0 0 {name=MNSBb l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 6420 470 0 1 {name=l78a lab=sSB_0}
C {lab_pin.sym} 6380 500 0 0 {name=l78b lab=write_done_n}
C {lab_pin.sym} 6420 530 0 1 {name=l78c lab=sSB_1}
C {lab_pin.sym} 6420 500 0 1 {name=l78d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 640 0 0 {name=MNSBc l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 6420 610 0 1 {name=l79a lab=sSB_1}
C {lab_pin.sym} 6380 640 0 0 {name=l79b lab=kill_n}
C {lab_pin.sym} 6420 670 0 1 {name=l79c lab=VSS}
C {lab_pin.sym} 6420 640 0 1 {name=l79d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 780 0 0 {name=MPSBa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 6420 750 0 1 {name=l80a lab=VDD}
C {lab_pin.sym} 6380 780 0 0 {name=l80b lab=RREQ_N}
C {lab_pin.sym} 6420 810 0 1 {name=l80c lab=STOP}
C {lab_pin.sym} 6420 780 0 1 {name=l80d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 -200 0 0 {name=MPSBb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 7120 -230 0 1 {name=l81a lab=VDD}
C {lab_pin.sym} 7080 -200 0 0 {name=l81b lab=write_done_n}
C {lab_pin.sym} 7120 -170 0 1 {name=l81c lab=STOP}
C {lab_pin.sym} 7120 -200 0 1 {name=l81d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 -60 0 0 {name=MPSBc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 7120 -90 0 1 {name=l82a lab=VDD}
C {lab_pin.sym} 7080 -60 0 0 {name=l82b lab=kill_n}
C {lab_pin.sym} 7120 -30 0 1 {name=l82c lab=STOP}
C {lab_pin.sym} 7120 -60 0 1 {name=l82d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 80 0 0 {name=MNSKa l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 7120 50 0 1 {name=l83a lab=kill_n}
C {lab_pin.sym} 7080 80 0 0 {name=l83b lab=CLK}
C {lab_pin.sym} 7120 110 0 1 {name=l83c lab=sSK_0}
C {lab_pin.sym} 7120 80 0 1 {name=l83d lab=VSS}
T {releases the enable only after CLK falls} 7160 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 220 0 0 {name=MNSKb l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 7120 190 0 1 {name=l84a lab=sSK_0}
C {lab_pin.sym} 7080 220 0 0 {name=l84b lab=STOP}
C {lab_pin.sym} 7120 250 0 1 {name=l84c lab=VSS}
C {lab_pin.sym} 7120 220 0 1 {name=l84d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 360 0 0 {name=MPSKa l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 7120 330 0 1 {name=l85a lab=VDD}
C {lab_pin.sym} 7080 360 0 0 {name=l85b lab=CLK}
C {lab_pin.sym} 7120 390 0 1 {name=l85c lab=kill_n}
C {lab_pin.sym} 7120 360 0 1 {name=l85d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 500 0 0 {name=MPSKb l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 7120 470 0 1 {name=l86a lab=VDD}
C {lab_pin.sym} 7080 500 0 0 {name=l86b lab=STOP}
C {lab_pin.sym} 7120 530 0 1 {name=l86c lab=kill_n}
C {lab_pin.sym} 7120 500 0 1 {name=l86d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 640 0 0 {name=MND1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 7120 610 0 1 {name=l87a lab=d1}
C {lab_pin.sym} 7080 640 0 0 {name=l87b lab=WLEN}
C {lab_pin.sym} 7120 670 0 1 {name=l87c lab=VSS}
C {lab_pin.sym} 7120 640 0 1 {name=l87d lab=VSS}
T {keeps precharge off until the wordline has fallen} 7160 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 780 0 0 {name=MPD1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 7120 750 0 1 {name=l88a lab=VDD}
C {lab_pin.sym} 7080 780 0 0 {name=l88b lab=WLEN}
C {lab_pin.sym} 7120 810 0 1 {name=l88c lab=d1}
C {lab_pin.sym} 7120 780 0 1 {name=l88d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 -200 0 0 {name=MND2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 7820 -230 0 1 {name=l89a lab=d2}
C {lab_pin.sym} 7780 -200 0 0 {name=l89b lab=d1}
C {lab_pin.sym} 7820 -170 0 1 {name=l89c lab=VSS}
C {lab_pin.sym} 7820 -200 0 1 {name=l89d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 -60 0 0 {name=MPD2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 7820 -90 0 1 {name=l90a lab=VDD}
C {lab_pin.sym} 7780 -60 0 0 {name=l90b lab=d1}
C {lab_pin.sym} 7820 -30 0 1 {name=l90c lab=d2}
C {lab_pin.sym} 7820 -60 0 1 {name=l90d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 80 0 0 {name=MND3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 7820 50 0 1 {name=l91a lab=d3}
C {lab_pin.sym} 7780 80 0 0 {name=l91b lab=d2}
C {lab_pin.sym} 7820 110 0 1 {name=l91c lab=VSS}
C {lab_pin.sym} 7820 80 0 1 {name=l91d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 220 0 0 {name=MPD3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 7820 190 0 1 {name=l92a lab=VDD}
C {lab_pin.sym} 7780 220 0 0 {name=l92b lab=d2}
C {lab_pin.sym} 7820 250 0 1 {name=l92c lab=d3}
C {lab_pin.sym} 7820 220 0 1 {name=l92d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 360 0 0 {name=MND4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 7820 330 0 1 {name=l93a lab=d4}
C {lab_pin.sym} 7780 360 0 0 {name=l93b lab=d3}
C {lab_pin.sym} 7820 390 0 1 {name=l93c lab=VSS}
C {lab_pin.sym} 7820 360 0 1 {name=l93d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 500 0 0 {name=MPD4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 7820 470 0 1 {name=l94a lab=VDD}
C {lab_pin.sym} 7780 500 0 0 {name=l94b lab=d3}
C {lab_pin.sym} 7820 530 0 1 {name=l94c lab=d4}
C {lab_pin.sym} 7820 500 0 1 {name=l94d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 640 0 0 {name=MPPa l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.459p ad=0.459p ps=3.38u pd=3.38u}
C {lab_pin.sym} 7820 610 0 1 {name=l95a lab=VDD}
C {lab_pin.sym} 7780 640 0 0 {name=l95b lab=r6}
C {lab_pin.sym} 7820 670 0 1 {name=l95c lab=sP_0}
C {lab_pin.sym} 7820 640 0 1 {name=l95d lab=VDD}
T {ends a clock-to-Q after CLK rises, once the column selects have moved} 7860 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 780 0 0 {name=MPPb l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.459p ad=0.459p ps=3.38u pd=3.38u}
C {lab_pin.sym} 7820 750 0 1 {name=l96a lab=sP_0}
C {lab_pin.sym} 7780 780 0 0 {name=l96b lab=d4}
C {lab_pin.sym} 7820 810 0 1 {name=l96c lab=sP_1}
C {lab_pin.sym} 7820 780 0 1 {name=l96d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 -200 0 0 {name=MPPc l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.459p ad=0.459p ps=3.38u pd=3.38u}
C {lab_pin.sym} 8520 -230 0 1 {name=l97a lab=sP_1}
C {lab_pin.sym} 8480 -200 0 0 {name=l97b lab=ISO}
C {lab_pin.sym} 8520 -170 0 1 {name=l97c lab=PRE}
C {lab_pin.sym} 8520 -200 0 1 {name=l97d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 -60 0 0 {name=MNPa l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 8520 -90 0 1 {name=l98a lab=PRE}
C {lab_pin.sym} 8480 -60 0 0 {name=l98b lab=r6}
C {lab_pin.sym} 8520 -30 0 1 {name=l98c lab=VSS}
C {lab_pin.sym} 8520 -60 0 1 {name=l98d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 80 0 0 {name=MNPb l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 8520 50 0 1 {name=l99a lab=PRE}
C {lab_pin.sym} 8480 80 0 0 {name=l99b lab=d4}
C {lab_pin.sym} 8520 110 0 1 {name=l99c lab=VSS}
C {lab_pin.sym} 8520 80 0 1 {name=l99d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 220 0 0 {name=MNPc l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 8520 190 0 1 {name=l100a lab=PRE}
C {lab_pin.sym} 8480 220 0 0 {name=l100b lab=ISO}
C {lab_pin.sym} 8520 250 0 1 {name=l100c lab=VSS}
C {lab_pin.sym} 8520 220 0 1 {name=l100d lab=VSS}
