v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA sense enable timing} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/type_colcells.py; edit the table there} 0 -370 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=WLEN}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=WE}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=ISO}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=SAE}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPENa l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 120 -230 0 1 {name=l1a lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l1b lab=WE}
C {lab_pin.sym} 120 -170 0 1 {name=l1c lab=sEN_0}
C {lab_pin.sym} 120 -200 0 1 {name=l1d lab=VDD}
T {SAE only in read cycles} 160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MPENb l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 120 -90 0 1 {name=l2a lab=sEN_0}
C {lab_pin.sym} 80 -60 0 0 {name=l2b lab=ISO}
C {lab_pin.sym} 120 -30 0 1 {name=l2c lab=read}
C {lab_pin.sym} 120 -60 0 1 {name=l2d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MNENa l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 50 0 1 {name=l3a lab=read}
C {lab_pin.sym} 80 80 0 0 {name=l3b lab=WE}
C {lab_pin.sym} 120 110 0 1 {name=l3c lab=VSS}
C {lab_pin.sym} 120 80 0 1 {name=l3d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MNENb l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 190 0 1 {name=l4a lab=read}
C {lab_pin.sym} 80 220 0 0 {name=l4b lab=ISO}
C {lab_pin.sym} 120 250 0 1 {name=l4c lab=VSS}
C {lab_pin.sym} 120 220 0 1 {name=l4d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=MND1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 330 0 1 {name=l5a lab=d1}
C {lab_pin.sym} 80 360 0 0 {name=l5b lab=WLEN}
C {lab_pin.sym} 120 390 0 1 {name=l5c lab=VSS}
C {lab_pin.sym} 120 360 0 1 {name=l5d lab=VSS}
T {10 stages put the split above 100 mV at ss} 160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MPD1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 120 470 0 1 {name=l6a lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l6b lab=WLEN}
C {lab_pin.sym} 120 530 0 1 {name=l6c lab=d1}
C {lab_pin.sym} 120 500 0 1 {name=l6d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MND2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 610 0 1 {name=l7a lab=d2}
C {lab_pin.sym} 80 640 0 0 {name=l7b lab=d1}
C {lab_pin.sym} 120 670 0 1 {name=l7c lab=VSS}
C {lab_pin.sym} 120 640 0 1 {name=l7d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 780 0 0 {name=MPD2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 120 750 0 1 {name=l8a lab=VDD}
C {lab_pin.sym} 80 780 0 0 {name=l8b lab=d1}
C {lab_pin.sym} 120 810 0 1 {name=l8c lab=d2}
C {lab_pin.sym} 120 780 0 1 {name=l8d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MND3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 -230 0 1 {name=l9a lab=d3}
C {lab_pin.sym} 780 -200 0 0 {name=l9b lab=d2}
C {lab_pin.sym} 820 -170 0 1 {name=l9c lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l9d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MPD3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 -90 0 1 {name=l10a lab=VDD}
C {lab_pin.sym} 780 -60 0 0 {name=l10b lab=d2}
C {lab_pin.sym} 820 -30 0 1 {name=l10c lab=d3}
C {lab_pin.sym} 820 -60 0 1 {name=l10d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MND4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 50 0 1 {name=l11a lab=d4}
C {lab_pin.sym} 780 80 0 0 {name=l11b lab=d3}
C {lab_pin.sym} 820 110 0 1 {name=l11c lab=VSS}
C {lab_pin.sym} 820 80 0 1 {name=l11d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 220 0 0 {name=MPD4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 190 0 1 {name=l12a lab=VDD}
C {lab_pin.sym} 780 220 0 0 {name=l12b lab=d3}
C {lab_pin.sym} 820 250 0 1 {name=l12c lab=d4}
C {lab_pin.sym} 820 220 0 1 {name=l12d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MND5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 330 0 1 {name=l13a lab=d5}
C {lab_pin.sym} 780 360 0 0 {name=l13b lab=d4}
C {lab_pin.sym} 820 390 0 1 {name=l13c lab=VSS}
C {lab_pin.sym} 820 360 0 1 {name=l13d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPD5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 470 0 1 {name=l14a lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=l14b lab=d4}
C {lab_pin.sym} 820 530 0 1 {name=l14c lab=d5}
C {lab_pin.sym} 820 500 0 1 {name=l14d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MND6 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 610 0 1 {name=l15a lab=d6}
C {lab_pin.sym} 780 640 0 0 {name=l15b lab=d5}
C {lab_pin.sym} 820 670 0 1 {name=l15c lab=VSS}
C {lab_pin.sym} 820 640 0 1 {name=l15d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MPD6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 750 0 1 {name=l16a lab=VDD}
C {lab_pin.sym} 780 780 0 0 {name=l16b lab=d5}
C {lab_pin.sym} 820 810 0 1 {name=l16c lab=d6}
C {lab_pin.sym} 820 780 0 1 {name=l16d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MND7 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 -230 0 1 {name=l17a lab=d7}
C {lab_pin.sym} 1480 -200 0 0 {name=l17b lab=d6}
C {lab_pin.sym} 1520 -170 0 1 {name=l17c lab=VSS}
C {lab_pin.sym} 1520 -200 0 1 {name=l17d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MPD7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 -90 0 1 {name=l18a lab=VDD}
C {lab_pin.sym} 1480 -60 0 0 {name=l18b lab=d6}
C {lab_pin.sym} 1520 -30 0 1 {name=l18c lab=d7}
C {lab_pin.sym} 1520 -60 0 1 {name=l18d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=MND8 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 50 0 1 {name=l19a lab=d8}
C {lab_pin.sym} 1480 80 0 0 {name=l19b lab=d7}
C {lab_pin.sym} 1520 110 0 1 {name=l19c lab=VSS}
C {lab_pin.sym} 1520 80 0 1 {name=l19d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=MPD8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 190 0 1 {name=l20a lab=VDD}
C {lab_pin.sym} 1480 220 0 0 {name=l20b lab=d7}
C {lab_pin.sym} 1520 250 0 1 {name=l20c lab=d8}
C {lab_pin.sym} 1520 220 0 1 {name=l20d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MND9 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 330 0 1 {name=l21a lab=d9}
C {lab_pin.sym} 1480 360 0 0 {name=l21b lab=d8}
C {lab_pin.sym} 1520 390 0 1 {name=l21c lab=VSS}
C {lab_pin.sym} 1520 360 0 1 {name=l21d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPD9 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 470 0 1 {name=l22a lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l22b lab=d8}
C {lab_pin.sym} 1520 530 0 1 {name=l22c lab=d9}
C {lab_pin.sym} 1520 500 0 1 {name=l22d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=MND10 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 610 0 1 {name=l23a lab=d10}
C {lab_pin.sym} 1480 640 0 0 {name=l23b lab=d9}
C {lab_pin.sym} 1520 670 0 1 {name=l23c lab=VSS}
C {lab_pin.sym} 1520 640 0 1 {name=l23d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MPD10 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 750 0 1 {name=l24a lab=VDD}
C {lab_pin.sym} 1480 780 0 0 {name=l24b lab=d9}
C {lab_pin.sym} 1520 810 0 1 {name=l24c lab=d10}
C {lab_pin.sym} 1520 780 0 1 {name=l24d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MNGa l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 2220 -230 0 1 {name=l25a lab=sae_n}
C {lab_pin.sym} 2180 -200 0 0 {name=l25b lab=WLEN}
C {lab_pin.sym} 2220 -170 0 1 {name=l25c lab=sG_0}
C {lab_pin.sym} 2220 -200 0 1 {name=l25d lab=VSS}
T {WLEN in the stack so SAE falls with WLEN} 2260 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -60 0 0 {name=MNGb l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 2220 -90 0 1 {name=l26a lab=sG_0}
C {lab_pin.sym} 2180 -60 0 0 {name=l26b lab=d10}
C {lab_pin.sym} 2220 -30 0 1 {name=l26c lab=sG_1}
C {lab_pin.sym} 2220 -60 0 1 {name=l26d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 80 0 0 {name=MNGc l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 2220 50 0 1 {name=l27a lab=sG_1}
C {lab_pin.sym} 2180 80 0 0 {name=l27b lab=read}
C {lab_pin.sym} 2220 110 0 1 {name=l27c lab=VSS}
C {lab_pin.sym} 2220 80 0 1 {name=l27d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 220 0 0 {name=MPGa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 190 0 1 {name=l28a lab=VDD}
C {lab_pin.sym} 2180 220 0 0 {name=l28b lab=WLEN}
C {lab_pin.sym} 2220 250 0 1 {name=l28c lab=sae_n}
C {lab_pin.sym} 2220 220 0 1 {name=l28d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 360 0 0 {name=MPGb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 330 0 1 {name=l29a lab=VDD}
C {lab_pin.sym} 2180 360 0 0 {name=l29b lab=d10}
C {lab_pin.sym} 2220 390 0 1 {name=l29c lab=sae_n}
C {lab_pin.sym} 2220 360 0 1 {name=l29d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MPGc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 470 0 1 {name=l30a lab=VDD}
C {lab_pin.sym} 2180 500 0 0 {name=l30b lab=read}
C {lab_pin.sym} 2220 530 0 1 {name=l30c lab=sae_n}
C {lab_pin.sym} 2220 500 0 1 {name=l30d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 640 0 0 {name=MNS l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 610 0 1 {name=l31a lab=SAE}
C {lab_pin.sym} 2180 640 0 0 {name=l31b lab=sae_n}
C {lab_pin.sym} 2220 670 0 1 {name=l31c lab=VSS}
C {lab_pin.sym} 2220 640 0 1 {name=l31d lab=VSS}
T {8 sense amplifiers and 100 um of wire} 2260 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 780 0 0 {name=MPS l=0.13u w=4.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2220 750 0 1 {name=l32a lab=VDD}
C {lab_pin.sym} 2180 780 0 0 {name=l32b lab=sae_n}
C {lab_pin.sym} 2220 810 0 1 {name=l32c lab=SAE}
C {lab_pin.sym} 2220 780 0 1 {name=l32d lab=VDD}
