v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA wordline enable and precharge timing} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/type_rowcells.py; edit the table there} 0 -370 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=CLK}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=EN}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=ISO}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=WLEN}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=PRE_N}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VSS}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MNRNa l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 -230 0 1 {name=l17a lab=r9}
C {lab_pin.sym} 1480 -200 0 0 {name=l17b lab=r8}
C {lab_pin.sym} 1520 -170 0 1 {name=l17c lab=sRN_0}
C {lab_pin.sym} 1520 -200 0 1 {name=l17d lab=VSS}
T {replica of the predecode NAND2} 1560 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -60 0 0 {name=MNRNb l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 -90 0 1 {name=l18a lab=sRN_0}
C {lab_pin.sym} 1480 -60 0 0 {name=l18b lab=VDD}
C {lab_pin.sym} 1520 -30 0 1 {name=l18c lab=VSS}
C {lab_pin.sym} 1520 -60 0 1 {name=l18d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 80 0 0 {name=MPRNa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 50 0 1 {name=l19a lab=VDD}
C {lab_pin.sym} 1480 80 0 0 {name=l19b lab=r8}
C {lab_pin.sym} 1520 110 0 1 {name=l19c lab=r9}
C {lab_pin.sym} 1520 80 0 1 {name=l19d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=MPRNb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 190 0 1 {name=l20a lab=VDD}
C {lab_pin.sym} 1480 220 0 0 {name=l20b lab=VDD}
C {lab_pin.sym} 1520 250 0 1 {name=l20c lab=r9}
C {lab_pin.sym} 1520 220 0 1 {name=l20d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MNRI l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 330 0 1 {name=l21a lab=clkd}
C {lab_pin.sym} 1480 360 0 0 {name=l21b lab=r9}
C {lab_pin.sym} 1520 390 0 1 {name=l21c lab=VSS}
C {lab_pin.sym} 1520 360 0 1 {name=l21d lab=VSS}
T {replica of the predecode inverter} 1560 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPRI l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 470 0 1 {name=l22a lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l22b lab=r9}
C {lab_pin.sym} 1520 530 0 1 {name=l22c lab=clkd}
C {lab_pin.sym} 1520 500 0 1 {name=l22d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=MNWa l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 1520 610 0 1 {name=l23a lab=wlen_n}
C {lab_pin.sym} 1480 640 0 0 {name=l23b lab=CLK}
C {lab_pin.sym} 1520 670 0 1 {name=l23c lab=sW_0}
C {lab_pin.sym} 1520 640 0 1 {name=l23d lab=VSS}
T {CLK in the stack so WLEN falls with CLK} 1560 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MNWb l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 1520 750 0 1 {name=l24a lab=sW_0}
C {lab_pin.sym} 1480 780 0 0 {name=l24b lab=clkd}
C {lab_pin.sym} 1520 810 0 1 {name=l24c lab=sW_1}
C {lab_pin.sym} 1520 780 0 1 {name=l24d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MNWc l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 2220 -230 0 1 {name=l25a lab=sW_1}
C {lab_pin.sym} 2180 -200 0 0 {name=l25b lab=EN}
C {lab_pin.sym} 2220 -170 0 1 {name=l25c lab=VSS}
C {lab_pin.sym} 2220 -200 0 1 {name=l25d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -60 0 0 {name=MPWa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 -90 0 1 {name=l26a lab=VDD}
C {lab_pin.sym} 2180 -60 0 0 {name=l26b lab=CLK}
C {lab_pin.sym} 2220 -30 0 1 {name=l26c lab=wlen_n}
C {lab_pin.sym} 2220 -60 0 1 {name=l26d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 80 0 0 {name=MPWb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 50 0 1 {name=l27a lab=VDD}
C {lab_pin.sym} 2180 80 0 0 {name=l27b lab=clkd}
C {lab_pin.sym} 2220 110 0 1 {name=l27c lab=wlen_n}
C {lab_pin.sym} 2220 80 0 1 {name=l27d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 220 0 0 {name=MPWc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 190 0 1 {name=l28a lab=VDD}
C {lab_pin.sym} 2180 220 0 0 {name=l28b lab=EN}
C {lab_pin.sym} 2220 250 0 1 {name=l28c lab=wlen_n}
C {lab_pin.sym} 2220 220 0 1 {name=l28d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 360 0 0 {name=MNWD l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 330 0 1 {name=l29a lab=WLEN}
C {lab_pin.sym} 2180 360 0 0 {name=l29b lab=wlen_n}
C {lab_pin.sym} 2220 390 0 1 {name=l29c lab=VSS}
C {lab_pin.sym} 2220 360 0 1 {name=l29d lab=VSS}
T {drives 4 predecode gates, 8 write drivers, the SAE chain and 161 um of wire} 2260 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MPWD l=0.13u w=4.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2220 470 0 1 {name=l30a lab=VDD}
C {lab_pin.sym} 2180 500 0 0 {name=l30b lab=wlen_n}
C {lab_pin.sym} 2220 530 0 1 {name=l30c lab=WLEN}
C {lab_pin.sym} 2220 500 0 1 {name=l30d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 640 0 0 {name=MND1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 610 0 1 {name=l31a lab=d1}
C {lab_pin.sym} 2180 640 0 0 {name=l31b lab=WLEN}
C {lab_pin.sym} 2220 670 0 1 {name=l31c lab=VSS}
C {lab_pin.sym} 2220 640 0 1 {name=l31d lab=VSS}
T {14 stages: ten left 82 ps from the wordline below 0.3 V to PRE_N at ff} 2260 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 780 0 0 {name=MPD1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 750 0 1 {name=l32a lab=VDD}
C {lab_pin.sym} 2180 780 0 0 {name=l32b lab=WLEN}
C {lab_pin.sym} 2220 810 0 1 {name=l32c lab=d1}
C {lab_pin.sym} 2220 780 0 1 {name=l32d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -200 0 0 {name=MND2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 -230 0 1 {name=l33a lab=d2}
C {lab_pin.sym} 2880 -200 0 0 {name=l33b lab=d1}
C {lab_pin.sym} 2920 -170 0 1 {name=l33c lab=VSS}
C {lab_pin.sym} 2920 -200 0 1 {name=l33d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -60 0 0 {name=MPD2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2920 -90 0 1 {name=l34a lab=VDD}
C {lab_pin.sym} 2880 -60 0 0 {name=l34b lab=d1}
C {lab_pin.sym} 2920 -30 0 1 {name=l34c lab=d2}
C {lab_pin.sym} 2920 -60 0 1 {name=l34d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 80 0 0 {name=MND3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 50 0 1 {name=l35a lab=d3}
C {lab_pin.sym} 2880 80 0 0 {name=l35b lab=d2}
C {lab_pin.sym} 2920 110 0 1 {name=l35c lab=VSS}
C {lab_pin.sym} 2920 80 0 1 {name=l35d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 220 0 0 {name=MPD3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2920 190 0 1 {name=l36a lab=VDD}
C {lab_pin.sym} 2880 220 0 0 {name=l36b lab=d2}
C {lab_pin.sym} 2920 250 0 1 {name=l36c lab=d3}
C {lab_pin.sym} 2920 220 0 1 {name=l36d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 360 0 0 {name=MND4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 330 0 1 {name=l37a lab=d4}
C {lab_pin.sym} 2880 360 0 0 {name=l37b lab=d3}
C {lab_pin.sym} 2920 390 0 1 {name=l37c lab=VSS}
C {lab_pin.sym} 2920 360 0 1 {name=l37d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 500 0 0 {name=MPD4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2920 470 0 1 {name=l38a lab=VDD}
C {lab_pin.sym} 2880 500 0 0 {name=l38b lab=d3}
C {lab_pin.sym} 2920 530 0 1 {name=l38c lab=d4}
C {lab_pin.sym} 2920 500 0 1 {name=l38d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 640 0 0 {name=MND5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 610 0 1 {name=l39a lab=d5}
C {lab_pin.sym} 2880 640 0 0 {name=l39b lab=d4}
C {lab_pin.sym} 2920 670 0 1 {name=l39c lab=VSS}
C {lab_pin.sym} 2920 640 0 1 {name=l39d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 780 0 0 {name=MPD5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2920 750 0 1 {name=l40a lab=VDD}
C {lab_pin.sym} 2880 780 0 0 {name=l40b lab=d4}
C {lab_pin.sym} 2920 810 0 1 {name=l40c lab=d5}
C {lab_pin.sym} 2920 780 0 1 {name=l40d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=MND6 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 -230 0 1 {name=l41a lab=d6}
C {lab_pin.sym} 3580 -200 0 0 {name=l41b lab=d5}
C {lab_pin.sym} 3620 -170 0 1 {name=l41c lab=VSS}
C {lab_pin.sym} 3620 -200 0 1 {name=l41d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -60 0 0 {name=MPD6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3620 -90 0 1 {name=l42a lab=VDD}
C {lab_pin.sym} 3580 -60 0 0 {name=l42b lab=d5}
C {lab_pin.sym} 3620 -30 0 1 {name=l42c lab=d6}
C {lab_pin.sym} 3620 -60 0 1 {name=l42d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 80 0 0 {name=MND7 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 50 0 1 {name=l43a lab=d7}
C {lab_pin.sym} 3580 80 0 0 {name=l43b lab=d6}
C {lab_pin.sym} 3620 110 0 1 {name=l43c lab=VSS}
C {lab_pin.sym} 3620 80 0 1 {name=l43d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 220 0 0 {name=MPD7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3620 190 0 1 {name=l44a lab=VDD}
C {lab_pin.sym} 3580 220 0 0 {name=l44b lab=d6}
C {lab_pin.sym} 3620 250 0 1 {name=l44c lab=d7}
C {lab_pin.sym} 3620 220 0 1 {name=l44d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 360 0 0 {name=MND8 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 330 0 1 {name=l45a lab=d8}
C {lab_pin.sym} 3580 360 0 0 {name=l45b lab=d7}
C {lab_pin.sym} 3620 390 0 1 {name=l45c lab=VSS}
C {lab_pin.sym} 3620 360 0 1 {name=l45d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 500 0 0 {name=MPD8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3620 470 0 1 {name=l46a lab=VDD}
C {lab_pin.sym} 3580 500 0 0 {name=l46b lab=d7}
C {lab_pin.sym} 3620 530 0 1 {name=l46c lab=d8}
C {lab_pin.sym} 3620 500 0 1 {name=l46d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 640 0 0 {name=MND9 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 610 0 1 {name=l47a lab=d9}
C {lab_pin.sym} 3580 640 0 0 {name=l47b lab=d8}
C {lab_pin.sym} 3620 670 0 1 {name=l47c lab=VSS}
C {lab_pin.sym} 3620 640 0 1 {name=l47d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 780 0 0 {name=MPD9 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3620 750 0 1 {name=l48a lab=VDD}
C {lab_pin.sym} 3580 780 0 0 {name=l48b lab=d8}
C {lab_pin.sym} 3620 810 0 1 {name=l48c lab=d9}
C {lab_pin.sym} 3620 780 0 1 {name=l48d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -200 0 0 {name=MND10 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4320 -230 0 1 {name=l49a lab=d10}
C {lab_pin.sym} 4280 -200 0 0 {name=l49b lab=d9}
C {lab_pin.sym} 4320 -170 0 1 {name=l49c lab=VSS}
C {lab_pin.sym} 4320 -200 0 1 {name=l49d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -60 0 0 {name=MPD10 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4320 -90 0 1 {name=l50a lab=VDD}
C {lab_pin.sym} 4280 -60 0 0 {name=l50b lab=d9}
C {lab_pin.sym} 4320 -30 0 1 {name=l50c lab=d10}
C {lab_pin.sym} 4320 -60 0 1 {name=l50d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 80 0 0 {name=MND11 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4320 50 0 1 {name=l51a lab=d11}
C {lab_pin.sym} 4280 80 0 0 {name=l51b lab=d10}
C {lab_pin.sym} 4320 110 0 1 {name=l51c lab=VSS}
C {lab_pin.sym} 4320 80 0 1 {name=l51d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 220 0 0 {name=MPD11 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4320 190 0 1 {name=l52a lab=VDD}
C {lab_pin.sym} 4280 220 0 0 {name=l52b lab=d10}
C {lab_pin.sym} 4320 250 0 1 {name=l52c lab=d11}
C {lab_pin.sym} 4320 220 0 1 {name=l52d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 360 0 0 {name=MND12 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4320 330 0 1 {name=l53a lab=d12}
C {lab_pin.sym} 4280 360 0 0 {name=l53b lab=d11}
C {lab_pin.sym} 4320 390 0 1 {name=l53c lab=VSS}
C {lab_pin.sym} 4320 360 0 1 {name=l53d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 500 0 0 {name=MPD12 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4320 470 0 1 {name=l54a lab=VDD}
C {lab_pin.sym} 4280 500 0 0 {name=l54b lab=d11}
C {lab_pin.sym} 4320 530 0 1 {name=l54c lab=d12}
C {lab_pin.sym} 4320 500 0 1 {name=l54d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 640 0 0 {name=MND13 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4320 610 0 1 {name=l55a lab=d13}
C {lab_pin.sym} 4280 640 0 0 {name=l55b lab=d12}
C {lab_pin.sym} 4320 670 0 1 {name=l55c lab=VSS}
C {lab_pin.sym} 4320 640 0 1 {name=l55d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 780 0 0 {name=MPD13 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4320 750 0 1 {name=l56a lab=VDD}
C {lab_pin.sym} 4280 780 0 0 {name=l56b lab=d12}
C {lab_pin.sym} 4320 810 0 1 {name=l56c lab=d13}
C {lab_pin.sym} 4320 780 0 1 {name=l56d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -200 0 0 {name=MND14 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5020 -230 0 1 {name=l57a lab=d14}
C {lab_pin.sym} 4980 -200 0 0 {name=l57b lab=d13}
C {lab_pin.sym} 5020 -170 0 1 {name=l57c lab=VSS}
C {lab_pin.sym} 5020 -200 0 1 {name=l57d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -60 0 0 {name=MPD14 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 5020 -90 0 1 {name=l58a lab=VDD}
C {lab_pin.sym} 4980 -60 0 0 {name=l58b lab=d13}
C {lab_pin.sym} 5020 -30 0 1 {name=l58c lab=d14}
C {lab_pin.sym} 5020 -60 0 1 {name=l58d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 80 0 0 {name=MPPa l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.459p ad=0.459p ps=3.38u pd=3.38u}
C {lab_pin.sym} 5020 50 0 1 {name=l59a lab=VDD}
C {lab_pin.sym} 4980 80 0 0 {name=l59b lab=CLK}
C {lab_pin.sym} 5020 110 0 1 {name=l59c lab=sP_0}
C {lab_pin.sym} 5020 80 0 1 {name=l59d lab=VDD}
T {precharge on only with CLK, delayed WLEN and ISO all low} 5060 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 220 0 0 {name=MPPb l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.459p ad=0.459p ps=3.38u pd=3.38u}
C {lab_pin.sym} 5020 190 0 1 {name=l60a lab=sP_0}
C {lab_pin.sym} 4980 220 0 0 {name=l60b lab=d14}
C {lab_pin.sym} 5020 250 0 1 {name=l60c lab=sP_1}
C {lab_pin.sym} 5020 220 0 1 {name=l60d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 360 0 0 {name=MPPc l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.459p ad=0.459p ps=3.38u pd=3.38u}
C {lab_pin.sym} 5020 330 0 1 {name=l61a lab=sP_1}
C {lab_pin.sym} 4980 360 0 0 {name=l61b lab=ISO}
C {lab_pin.sym} 5020 390 0 1 {name=l61c lab=pre}
C {lab_pin.sym} 5020 360 0 1 {name=l61d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 500 0 0 {name=MNPa l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5020 470 0 1 {name=l62a lab=pre}
C {lab_pin.sym} 4980 500 0 0 {name=l62b lab=CLK}
C {lab_pin.sym} 5020 530 0 1 {name=l62c lab=VSS}
C {lab_pin.sym} 5020 500 0 1 {name=l62d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 640 0 0 {name=MNPb l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5020 610 0 1 {name=l63a lab=pre}
C {lab_pin.sym} 4980 640 0 0 {name=l63b lab=d14}
C {lab_pin.sym} 5020 670 0 1 {name=l63c lab=VSS}
C {lab_pin.sym} 5020 640 0 1 {name=l63d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 780 0 0 {name=MNPc l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 5020 750 0 1 {name=l64a lab=pre}
C {lab_pin.sym} 4980 780 0 0 {name=l64b lab=ISO}
C {lab_pin.sym} 5020 810 0 1 {name=l64c lab=VSS}
C {lab_pin.sym} 5020 780 0 1 {name=l64d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -200 0 0 {name=MNPD l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 5720 -230 0 1 {name=l65a lab=PRE_N}
C {lab_pin.sym} 5680 -200 0 0 {name=l65b lab=pre}
C {lab_pin.sym} 5720 -170 0 1 {name=l65c lab=VSS}
C {lab_pin.sym} 5720 -200 0 1 {name=l65d lab=VSS}
T {48 precharge gates and 161 um of wire} 5760 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -60 0 0 {name=MPPD l=0.13u w=4.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 5720 -90 0 1 {name=l66a lab=VDD}
C {lab_pin.sym} 5680 -60 0 0 {name=l66b lab=pre}
C {lab_pin.sym} 5720 -30 0 1 {name=l66c lab=PRE_N}
C {lab_pin.sym} 5720 -60 0 1 {name=l66d lab=VDD}
