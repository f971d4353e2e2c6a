v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA-64 header pair} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/type_header.py; edit the table there} 0 -370 0 0 0.2 0.2 {}
T {each gate falls only after the NAND senses the other gate high, so the headers never conduct together} 0 -340 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VRET}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=RET}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 -230 0 1 {name=l1a lab=retb}
C {lab_pin.sym} 80 -200 0 0 {name=l1b lab=RET}
C {lab_pin.sym} 120 -170 0 1 {name=l1c lab=VSS}
C {lab_pin.sym} 120 -200 0 1 {name=l1d lab=VSS}
T {one small gate on RET, so the controller sees a single load} 160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MP1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 120 -90 0 1 {name=l2a lab=VDD}
C {lab_pin.sym} 80 -60 0 0 {name=l2b lab=RET}
C {lab_pin.sym} 120 -30 0 1 {name=l2c lab=retb}
C {lab_pin.sym} 120 -60 0 1 {name=l2d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 50 0 1 {name=l3a lab=retd}
C {lab_pin.sym} 80 80 0 0 {name=l3b lab=retb}
C {lab_pin.sym} 120 110 0 1 {name=l3c lab=VSS}
C {lab_pin.sym} 120 80 0 1 {name=l3d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MP2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 120 190 0 1 {name=l4a lab=VDD}
C {lab_pin.sym} 80 220 0 0 {name=l4b lab=retb}
C {lab_pin.sym} 120 250 0 1 {name=l4c lab=retd}
C {lab_pin.sym} 120 220 0 1 {name=l4d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=MNV1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 330 0 1 {name=l5a lab=nv}
C {lab_pin.sym} 80 360 0 0 {name=l5b lab=gr}
C {lab_pin.sym} 120 390 0 1 {name=l5c lab=sv}
C {lab_pin.sym} 120 360 0 1 {name=l5d lab=VSS}
T {minimum stack, which trips with gr above mid-rail; the stages after it give the break} 160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=MNV2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 470 0 1 {name=l6a lab=sv}
C {lab_pin.sym} 80 500 0 0 {name=l6b lab=retb}
C {lab_pin.sym} 120 530 0 1 {name=l6c lab=VSS}
C {lab_pin.sym} 120 500 0 1 {name=l6d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=MPV1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 120 610 0 1 {name=l7a lab=VDD}
C {lab_pin.sym} 80 640 0 0 {name=l7b lab=gr}
C {lab_pin.sym} 120 670 0 1 {name=l7c lab=nv}
C {lab_pin.sym} 120 640 0 1 {name=l7d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 780 0 0 {name=MPV2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 120 750 0 1 {name=l8a lab=VDD}
C {lab_pin.sym} 80 780 0 0 {name=l8b lab=retb}
C {lab_pin.sym} 120 810 0 1 {name=l8c lab=nv}
C {lab_pin.sym} 120 780 0 1 {name=l8d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNV3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 -230 0 1 {name=l9a lab=nvb}
C {lab_pin.sym} 780 -200 0 0 {name=l9b lab=nv}
C {lab_pin.sym} 820 -170 0 1 {name=l9c lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l9d lab=VSS}
T {with the gate driver, delays gv after the NAND trips} 860 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MPV3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 820 -90 0 1 {name=l10a lab=VDD}
C {lab_pin.sym} 780 -60 0 0 {name=l10b lab=nv}
C {lab_pin.sym} 820 -30 0 1 {name=l10c lab=nvb}
C {lab_pin.sym} 820 -60 0 1 {name=l10d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MNV4 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.08p ad=1.08p ps=7.44u pd=7.44u}
C {lab_pin.sym} 820 50 0 1 {name=l11a lab=gv}
C {lab_pin.sym} 780 80 0 0 {name=l11b lab=nvb}
C {lab_pin.sym} 820 110 0 1 {name=l11c lab=VSS}
C {lab_pin.sym} 820 80 0 1 {name=l11d lab=VSS}
T {sized by hand for edges of about 0.2 ns on the 120 um header gate at ss, -40 C} 860 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 220 0 0 {name=MPV4 l=0.13u w=9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.16p ad=1.71p ps=14.88u pd=11.28u}
C {lab_pin.sym} 820 190 0 1 {name=l12a lab=VDD}
C {lab_pin.sym} 780 220 0 0 {name=l12b lab=nvb}
C {lab_pin.sym} 820 250 0 1 {name=l12c lab=gv}
C {lab_pin.sym} 820 220 0 1 {name=l12d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 330 0 1 {name=l13a lab=nr}
C {lab_pin.sym} 780 360 0 0 {name=l13b lab=gv}
C {lab_pin.sym} 820 390 0 1 {name=l13c lab=sr}
C {lab_pin.sym} 820 360 0 1 {name=l13d lab=VSS}
T {minimum stack, which trips with gv above mid-rail; the stages after it give the break} 860 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 470 0 1 {name=l14a lab=sr}
C {lab_pin.sym} 780 500 0 0 {name=l14b lab=retd}
C {lab_pin.sym} 820 530 0 1 {name=l14c lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l14d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MPR1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 820 610 0 1 {name=l15a lab=VDD}
C {lab_pin.sym} 780 640 0 0 {name=l15b lab=gv}
C {lab_pin.sym} 820 670 0 1 {name=l15c lab=nr}
C {lab_pin.sym} 820 640 0 1 {name=l15d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MPR2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 820 750 0 1 {name=l16a lab=VDD}
C {lab_pin.sym} 780 780 0 0 {name=l16b lab=retd}
C {lab_pin.sym} 820 810 0 1 {name=l16c lab=nr}
C {lab_pin.sym} 820 780 0 1 {name=l16d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MNR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 -230 0 1 {name=l17a lab=nrb}
C {lab_pin.sym} 1480 -200 0 0 {name=l17b lab=nr}
C {lab_pin.sym} 1520 -170 0 1 {name=l17c lab=VSS}
C {lab_pin.sym} 1520 -200 0 1 {name=l17d lab=VSS}
T {with the gate driver, delays gr after the NAND trips} 1560 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MPR3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 1520 -90 0 1 {name=l18a lab=VDD}
C {lab_pin.sym} 1480 -60 0 0 {name=l18b lab=nr}
C {lab_pin.sym} 1520 -30 0 1 {name=l18c lab=nrb}
C {lab_pin.sym} 1520 -60 0 1 {name=l18d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=MNR4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 50 0 1 {name=l19a lab=gr}
C {lab_pin.sym} 1480 80 0 0 {name=l19b lab=nrb}
C {lab_pin.sym} 1520 110 0 1 {name=l19c lab=VSS}
C {lab_pin.sym} 1520 80 0 1 {name=l19d lab=VSS}
T {the retention header gate is 48 um against 120 um} 1560 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=MPR4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1520 190 0 1 {name=l20a lab=VDD}
C {lab_pin.sym} 1480 220 0 0 {name=l20b lab=nrb}
C {lab_pin.sym} 1520 250 0 1 {name=l20c lab=gr}
C {lab_pin.sym} 1520 220 0 1 {name=l20d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 360 0 0 {name=MPH1 l=0.13u w=120u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=23.4p ad=22.8p ps=147.4u pd=142.8u}
C {lab_pin.sym} 1520 330 0 1 {name=l21a lab=VDD}
C {lab_pin.sym} 1480 360 0 0 {name=l21b lab=gv}
C {lab_pin.sym} 1520 390 0 1 {name=l21c lab=VDDA}
C {lab_pin.sym} 1520 360 0 1 {name=l21d lab=VDD}
T {sized by hand to charge 93 pF of VDDA from VRET to within 1% of VDD in about 15 ns at ss, -40 C} 1560 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPH2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.72p ad=9.12p ps=61.72u pd=57.12u}
C {lab_pin.sym} 1520 470 0 1 {name=l22a lab=VRET}
C {lab_pin.sym} 1480 500 0 0 {name=l22b lab=gr}
C {lab_pin.sym} 1520 530 0 1 {name=l22c lab=VDDA}
C {lab_pin.sym} 1520 500 0 1 {name=l22d lab=VDD}
T {sized by hand to take the 46 pC of VDDA above VRET at sleep entry in about 100 ns at ss, -40 C} 1560 490 0 0 0.15 0.15 {}
