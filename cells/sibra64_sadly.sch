v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA-64 sense enable timing} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/type_cells64.py; edit the table there} 0 -370 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=WLEN}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=WE}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=ISO}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=STOP}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=RREQ_N}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=SAE}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=VSS}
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
T {4 stages cover the local wordline and a 64-cell bitline} 160 350 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MNGa l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 820 330 0 1 {name=l13a lab=RREQ_N}
C {lab_pin.sym} 780 360 0 0 {name=l13b lab=WLEN}
C {lab_pin.sym} 820 390 0 1 {name=l13c lab=sG_0}
C {lab_pin.sym} 820 360 0 1 {name=l13d lab=VSS}
T {a request in reads only} 860 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNGb l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 820 470 0 1 {name=l14a lab=sG_0}
C {lab_pin.sym} 780 500 0 0 {name=l14b lab=d4}
C {lab_pin.sym} 820 530 0 1 {name=l14c lab=sG_1}
C {lab_pin.sym} 820 500 0 1 {name=l14d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MNGc l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 820 610 0 1 {name=l15a lab=sG_1}
C {lab_pin.sym} 780 640 0 0 {name=l15b lab=read}
C {lab_pin.sym} 820 670 0 1 {name=l15c lab=VSS}
C {lab_pin.sym} 820 640 0 1 {name=l15d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MPGa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 750 0 1 {name=l16a lab=VDD}
C {lab_pin.sym} 780 780 0 0 {name=l16b lab=WLEN}
C {lab_pin.sym} 820 810 0 1 {name=l16c lab=RREQ_N}
C {lab_pin.sym} 820 780 0 1 {name=l16d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPGb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 -230 0 1 {name=l17a lab=VDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l17b lab=d4}
C {lab_pin.sym} 1520 -170 0 1 {name=l17c lab=RREQ_N}
C {lab_pin.sym} 1520 -200 0 1 {name=l17d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MPGc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 -90 0 1 {name=l18a lab=VDD}
C {lab_pin.sym} 1480 -60 0 0 {name=l18b lab=read}
C {lab_pin.sym} 1520 -30 0 1 {name=l18c lab=RREQ_N}
C {lab_pin.sym} 1520 -60 0 1 {name=l18d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=MNAa l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 50 0 1 {name=l19a lab=sae_n}
C {lab_pin.sym} 1480 80 0 0 {name=l19b lab=STOP}
C {lab_pin.sym} 1520 110 0 1 {name=l19c lab=sA_0}
C {lab_pin.sym} 1520 80 0 1 {name=l19d lab=VSS}
T {the same latch closes the wordline, so SAE keeps its width} 1560 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=MNAb l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 190 0 1 {name=l20a lab=sA_0}
C {lab_pin.sym} 1480 220 0 0 {name=l20b lab=read}
C {lab_pin.sym} 1520 250 0 1 {name=l20c lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=l20d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 360 0 0 {name=MPAa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 330 0 1 {name=l21a lab=VDD}
C {lab_pin.sym} 1480 360 0 0 {name=l21b lab=STOP}
C {lab_pin.sym} 1520 390 0 1 {name=l21c lab=sae_n}
C {lab_pin.sym} 1520 360 0 1 {name=l21d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPAb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 470 0 1 {name=l22a lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l22b lab=read}
C {lab_pin.sym} 1520 530 0 1 {name=l22c lab=sae_n}
C {lab_pin.sym} 1520 500 0 1 {name=l22d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=MNM1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 610 0 1 {name=l23a lab=m1}
C {lab_pin.sym} 1480 640 0 0 {name=l23b lab=sae_n}
C {lab_pin.sym} 1520 670 0 1 {name=l23c lab=VSS}
C {lab_pin.sym} 1520 640 0 1 {name=l23d lab=VSS}
T {matches the six gates from the latch to the falling wordline} 1560 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MPM1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 750 0 1 {name=l24a lab=VDD}
C {lab_pin.sym} 1480 780 0 0 {name=l24b lab=sae_n}
C {lab_pin.sym} 1520 810 0 1 {name=l24c lab=m1}
C {lab_pin.sym} 1520 780 0 1 {name=l24d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MNM2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 -230 0 1 {name=l25a lab=m2}
C {lab_pin.sym} 2180 -200 0 0 {name=l25b lab=m1}
C {lab_pin.sym} 2220 -170 0 1 {name=l25c lab=VSS}
C {lab_pin.sym} 2220 -200 0 1 {name=l25d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -60 0 0 {name=MPM2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 -90 0 1 {name=l26a lab=VDD}
C {lab_pin.sym} 2180 -60 0 0 {name=l26b lab=m1}
C {lab_pin.sym} 2220 -30 0 1 {name=l26c lab=m2}
C {lab_pin.sym} 2220 -60 0 1 {name=l26d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 80 0 0 {name=MNM3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 50 0 1 {name=l27a lab=m3}
C {lab_pin.sym} 2180 80 0 0 {name=l27b lab=m2}
C {lab_pin.sym} 2220 110 0 1 {name=l27c lab=VSS}
C {lab_pin.sym} 2220 80 0 1 {name=l27d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 220 0 0 {name=MPM3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 190 0 1 {name=l28a lab=VDD}
C {lab_pin.sym} 2180 220 0 0 {name=l28b lab=m2}
C {lab_pin.sym} 2220 250 0 1 {name=l28c lab=m3}
C {lab_pin.sym} 2220 220 0 1 {name=l28d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 360 0 0 {name=MNM4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 330 0 1 {name=l29a lab=m4}
C {lab_pin.sym} 2180 360 0 0 {name=l29b lab=m3}
C {lab_pin.sym} 2220 390 0 1 {name=l29c lab=VSS}
C {lab_pin.sym} 2220 360 0 1 {name=l29d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MPM4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 470 0 1 {name=l30a lab=VDD}
C {lab_pin.sym} 2180 500 0 0 {name=l30b lab=m3}
C {lab_pin.sym} 2220 530 0 1 {name=l30c lab=m4}
C {lab_pin.sym} 2220 500 0 1 {name=l30d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 640 0 0 {name=MNM5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 610 0 1 {name=l31a lab=m5}
C {lab_pin.sym} 2180 640 0 0 {name=l31b lab=m4}
C {lab_pin.sym} 2220 670 0 1 {name=l31c lab=VSS}
C {lab_pin.sym} 2220 640 0 1 {name=l31d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 780 0 0 {name=MPM5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 750 0 1 {name=l32a lab=VDD}
C {lab_pin.sym} 2180 780 0 0 {name=l32b lab=m4}
C {lab_pin.sym} 2220 810 0 1 {name=l32c lab=m5}
C {lab_pin.sym} 2220 780 0 1 {name=l32d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -200 0 0 {name=MNM6 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 -230 0 1 {name=l33a lab=m6}
C {lab_pin.sym} 2880 -200 0 0 {name=l33b lab=m5}
C {lab_pin.sym} 2920 -170 0 1 {name=l33c lab=VSS}
C {lab_pin.sym} 2920 -200 0 1 {name=l33d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -60 0 0 {name=MPM6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2920 -90 0 1 {name=l34a lab=VDD}
C {lab_pin.sym} 2880 -60 0 0 {name=l34b lab=m5}
C {lab_pin.sym} 2920 -30 0 1 {name=l34c lab=m6}
C {lab_pin.sym} 2920 -60 0 1 {name=l34d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 80 0 0 {name=MNM7 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 50 0 1 {name=l35a lab=m7}
C {lab_pin.sym} 2880 80 0 0 {name=l35b lab=m6}
C {lab_pin.sym} 2920 110 0 1 {name=l35c lab=VSS}
C {lab_pin.sym} 2920 80 0 1 {name=l35d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 220 0 0 {name=MPM7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2920 190 0 1 {name=l36a lab=VDD}
C {lab_pin.sym} 2880 220 0 0 {name=l36b lab=m6}
C {lab_pin.sym} 2920 250 0 1 {name=l36c lab=m7}
C {lab_pin.sym} 2920 220 0 1 {name=l36d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 360 0 0 {name=MNM8 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 330 0 1 {name=l37a lab=m8}
C {lab_pin.sym} 2880 360 0 0 {name=l37b lab=m7}
C {lab_pin.sym} 2920 390 0 1 {name=l37c lab=VSS}
C {lab_pin.sym} 2920 360 0 1 {name=l37d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 500 0 0 {name=MPM8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2920 470 0 1 {name=l38a lab=VDD}
C {lab_pin.sym} 2880 500 0 0 {name=l38b lab=m7}
C {lab_pin.sym} 2920 530 0 1 {name=l38c lab=m8}
C {lab_pin.sym} 2920 500 0 1 {name=l38d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 640 0 0 {name=MNM9 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 610 0 1 {name=l39a lab=m9}
C {lab_pin.sym} 2880 640 0 0 {name=l39b lab=m8}
C {lab_pin.sym} 2920 670 0 1 {name=l39c lab=VSS}
C {lab_pin.sym} 2920 640 0 1 {name=l39d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 780 0 0 {name=MPM9 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2920 750 0 1 {name=l40a lab=VDD}
C {lab_pin.sym} 2880 780 0 0 {name=l40b lab=m8}
C {lab_pin.sym} 2920 810 0 1 {name=l40c lab=m9}
C {lab_pin.sym} 2920 780 0 1 {name=l40d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=MNM10 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 -230 0 1 {name=l41a lab=m10}
C {lab_pin.sym} 3580 -200 0 0 {name=l41b lab=m9}
C {lab_pin.sym} 3620 -170 0 1 {name=l41c lab=VSS}
C {lab_pin.sym} 3620 -200 0 1 {name=l41d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -60 0 0 {name=MPM10 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3620 -90 0 1 {name=l42a lab=VDD}
C {lab_pin.sym} 3580 -60 0 0 {name=l42b lab=m9}
C {lab_pin.sym} 3620 -30 0 1 {name=l42c lab=m10}
C {lab_pin.sym} 3620 -60 0 1 {name=l42d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 80 0 0 {name=MNM11 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 50 0 1 {name=l43a lab=m11}
C {lab_pin.sym} 3580 80 0 0 {name=l43b lab=m10}
C {lab_pin.sym} 3620 110 0 1 {name=l43c lab=VSS}
C {lab_pin.sym} 3620 80 0 1 {name=l43d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 220 0 0 {name=MPM11 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3620 190 0 1 {name=l44a lab=VDD}
C {lab_pin.sym} 3580 220 0 0 {name=l44b lab=m10}
C {lab_pin.sym} 3620 250 0 1 {name=l44c lab=m11}
C {lab_pin.sym} 3620 220 0 1 {name=l44d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 360 0 0 {name=MNM12 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 330 0 1 {name=l45a lab=m12}
C {lab_pin.sym} 3580 360 0 0 {name=l45b lab=m11}
C {lab_pin.sym} 3620 390 0 1 {name=l45c lab=VSS}
C {lab_pin.sym} 3620 360 0 1 {name=l45d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 500 0 0 {name=MPM12 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3620 470 0 1 {name=l46a lab=VDD}
C {lab_pin.sym} 3580 500 0 0 {name=l46b lab=m11}
C {lab_pin.sym} 3620 530 0 1 {name=l46c lab=m12}
C {lab_pin.sym} 3620 500 0 1 {name=l46d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 640 0 0 {name=MNM13 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 610 0 1 {name=l47a lab=m13}
C {lab_pin.sym} 3580 640 0 0 {name=l47b lab=m12}
C {lab_pin.sym} 3620 670 0 1 {name=l47c lab=VSS}
C {lab_pin.sym} 3620 640 0 1 {name=l47d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 780 0 0 {name=MPM13 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3620 750 0 1 {name=l48a lab=VDD}
C {lab_pin.sym} 3580 780 0 0 {name=l48b lab=m12}
C {lab_pin.sym} 3620 810 0 1 {name=l48c lab=m13}
C {lab_pin.sym} 3620 780 0 1 {name=l48d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -200 0 0 {name=MNM14 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4320 -230 0 1 {name=l49a lab=m14}
C {lab_pin.sym} 4280 -200 0 0 {name=l49b lab=m13}
C {lab_pin.sym} 4320 -170 0 1 {name=l49c lab=VSS}
C {lab_pin.sym} 4320 -200 0 1 {name=l49d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -60 0 0 {name=MPM14 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4320 -90 0 1 {name=l50a lab=VDD}
C {lab_pin.sym} 4280 -60 0 0 {name=l50b lab=m13}
C {lab_pin.sym} 4320 -30 0 1 {name=l50c lab=m14}
C {lab_pin.sym} 4320 -60 0 1 {name=l50d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 80 0 0 {name=MNM15 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4320 50 0 1 {name=l51a lab=m15}
C {lab_pin.sym} 4280 80 0 0 {name=l51b lab=m14}
C {lab_pin.sym} 4320 110 0 1 {name=l51c lab=VSS}
C {lab_pin.sym} 4320 80 0 1 {name=l51d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 220 0 0 {name=MPM15 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4320 190 0 1 {name=l52a lab=VDD}
C {lab_pin.sym} 4280 220 0 0 {name=l52b lab=m14}
C {lab_pin.sym} 4320 250 0 1 {name=l52c lab=m15}
C {lab_pin.sym} 4320 220 0 1 {name=l52d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 360 0 0 {name=MNS1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 4320 330 0 1 {name=l53a lab=sae_1}
C {lab_pin.sym} 4280 360 0 0 {name=l53b lab=m15}
C {lab_pin.sym} 4320 390 0 1 {name=l53c lab=VSS}
C {lab_pin.sym} 4320 360 0 1 {name=l53d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 500 0 0 {name=MPS1 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 4320 470 0 1 {name=l54a lab=VDD}
C {lab_pin.sym} 4280 500 0 0 {name=l54b lab=m15}
C {lab_pin.sym} 4320 530 0 1 {name=l54c lab=sae_1}
C {lab_pin.sym} 4320 500 0 1 {name=l54d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 640 0 0 {name=MNS l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
C {lab_pin.sym} 4320 610 0 1 {name=l55a lab=SAE}
C {lab_pin.sym} 4280 640 0 0 {name=l55b lab=sae_1}
C {lab_pin.sym} 4320 670 0 1 {name=l55c lab=VSS}
C {lab_pin.sym} 4320 640 0 1 {name=l55d lab=VSS}
T {8 sense amplifiers and 645 um of wire} 4360 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 780 0 0 {name=MPS l=0.13u w=6.00u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {lab_pin.sym} 4320 750 0 1 {name=l56a lab=VDD}
C {lab_pin.sym} 4280 780 0 0 {name=l56b lab=sae_1}
C {lab_pin.sym} 4320 810 0 1 {name=l56c lab=SAE}
C {lab_pin.sym} 4320 780 0 1 {name=l56d lab=VDD}
