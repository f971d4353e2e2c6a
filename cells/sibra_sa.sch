v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIBRA latch sense amplifier} 0 -420 0 0 0.4 0.4 {}
T {typed out by scripts/type_colcells.py; edit the table there} 0 -370 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=DL}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=DLB}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=SAE}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MI1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -230 0 1 {name=l1a lab=sa}
C {lab_pin.sym} 80 -200 0 0 {name=l1b lab=SAE}
C {lab_pin.sym} 120 -170 0 1 {name=l1c lab=DL}
C {lab_pin.sym} 120 -200 0 1 {name=l1d lab=VDD}
T {follows the data line while SAE is low, opens as it rises} 160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MI2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -90 0 1 {name=l2a lab=sab}
C {lab_pin.sym} 80 -60 0 0 {name=l2b lab=SAE}
C {lab_pin.sym} 120 -30 0 1 {name=l2c lab=DLB}
C {lab_pin.sym} 120 -60 0 1 {name=l2d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MN1 l=0.40u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 50 0 1 {name=l3a lab=sa}
C {lab_pin.sym} 80 80 0 0 {name=l3b lab=sab}
C {lab_pin.sym} 120 110 0 1 {name=l3c lab=tail}
C {lab_pin.sym} 120 80 0 1 {name=l3d lab=VSS}
T {long channel holds the offset sigma under 15 mV} 160 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MN2 l=0.40u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 190 0 1 {name=l4a lab=sab}
C {lab_pin.sym} 80 220 0 0 {name=l4b lab=sa}
C {lab_pin.sym} 120 250 0 1 {name=l4c lab=tail}
C {lab_pin.sym} 120 220 0 1 {name=l4d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=MP1 l=0.40u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 120 330 0 1 {name=l5a lab=VDD}
C {lab_pin.sym} 80 360 0 0 {name=l5b lab=sab}
C {lab_pin.sym} 120 390 0 1 {name=l5c lab=sa}
C {lab_pin.sym} 120 360 0 1 {name=l5d lab=VDD}
T {restores the high side; long for matching} 160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MP2 l=0.40u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 120 470 0 1 {name=l6a lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l6b lab=sa}
C {lab_pin.sym} 120 530 0 1 {name=l6c lab=sab}
C {lab_pin.sym} 120 500 0 1 {name=l6d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MT l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 120 610 0 1 {name=l7a lab=tail}
C {lab_pin.sym} 80 640 0 0 {name=l7b lab=SAE}
C {lab_pin.sym} 120 670 0 1 {name=l7c lab=VSS}
C {lab_pin.sym} 120 640 0 1 {name=l7d lab=VSS}
T {fires the latch} 160 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 780 0 0 {name=MNA l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 120 750 0 1 {name=l8a lab=sa_hit}
C {lab_pin.sym} 80 780 0 0 {name=l8b lab=sa}
C {lab_pin.sym} 120 810 0 1 {name=l8c lab=VSS}
C {lab_pin.sym} 120 780 0 1 {name=l8d lab=VSS}
T {low trip point ignores the common-mode dip while the latch resolves} 160 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 -230 0 1 {name=l9a lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l9b lab=sa}
C {lab_pin.sym} 820 -170 0 1 {name=l9c lab=sa_hit}
C {lab_pin.sym} 820 -200 0 1 {name=l9d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=MNB l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 820 -90 0 1 {name=l10a lab=sab_hit}
C {lab_pin.sym} 780 -60 0 0 {name=l10b lab=sab}
C {lab_pin.sym} 820 -30 0 1 {name=l10c lab=VSS}
C {lab_pin.sym} 820 -60 0 1 {name=l10d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 0 0 {name=MPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 50 0 1 {name=l11a lab=VDD}
C {lab_pin.sym} 780 80 0 0 {name=l11b lab=sab}
C {lab_pin.sym} 820 110 0 1 {name=l11c lab=sab_hit}
C {lab_pin.sym} 820 80 0 1 {name=l11d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MNSa l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 820 190 0 1 {name=l12a lab=set_n}
C {lab_pin.sym} 780 220 0 0 {name=l12b lab=SAE}
C {lab_pin.sym} 820 250 0 1 {name=l12c lab=sS_0}
C {lab_pin.sym} 820 220 0 1 {name=l12d lab=VSS}
T {high while SAE is low, so a write leaves Q alone} 860 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MNSb l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 820 330 0 1 {name=l13a lab=sS_0}
C {lab_pin.sym} 780 360 0 0 {name=l13b lab=sab_hit}
C {lab_pin.sym} 820 390 0 1 {name=l13c lab=VSS}
C {lab_pin.sym} 820 360 0 1 {name=l13d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPSa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 470 0 1 {name=l14a lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=l14b lab=SAE}
C {lab_pin.sym} 820 530 0 1 {name=l14c lab=set_n}
C {lab_pin.sym} 820 500 0 1 {name=l14d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MPSb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 820 610 0 1 {name=l15a lab=VDD}
C {lab_pin.sym} 780 640 0 0 {name=l15b lab=sab_hit}
C {lab_pin.sym} 820 670 0 1 {name=l15c lab=set_n}
C {lab_pin.sym} 820 640 0 1 {name=l15d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=MNRa l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 820 750 0 1 {name=l16a lab=reset_n}
C {lab_pin.sym} 780 780 0 0 {name=l16b lab=SAE}
C {lab_pin.sym} 820 810 0 1 {name=l16c lab=sR_0}
C {lab_pin.sym} 820 780 0 1 {name=l16d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MNRb l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 -230 0 1 {name=l17a lab=sR_0}
C {lab_pin.sym} 1480 -200 0 0 {name=l17b lab=sa_hit}
C {lab_pin.sym} 1520 -170 0 1 {name=l17c lab=VSS}
C {lab_pin.sym} 1520 -200 0 1 {name=l17d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MPRa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 -90 0 1 {name=l18a lab=VDD}
C {lab_pin.sym} 1480 -60 0 0 {name=l18b lab=SAE}
C {lab_pin.sym} 1520 -30 0 1 {name=l18c lab=reset_n}
C {lab_pin.sym} 1520 -60 0 1 {name=l18d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 80 0 0 {name=MPRb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 50 0 1 {name=l19a lab=VDD}
C {lab_pin.sym} 1480 80 0 0 {name=l19b lab=sa_hit}
C {lab_pin.sym} 1520 110 0 1 {name=l19c lab=reset_n}
C {lab_pin.sym} 1520 80 0 1 {name=l19d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=MNQ1a l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 190 0 1 {name=l20a lab=hold}
C {lab_pin.sym} 1480 220 0 0 {name=l20b lab=set_n}
C {lab_pin.sym} 1520 250 0 1 {name=l20c lab=sQ1_0}
C {lab_pin.sym} 1520 220 0 1 {name=l20d lab=VSS}
T {set-reset latch holds Q between reads} 1560 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MNQ1b l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 330 0 1 {name=l21a lab=sQ1_0}
C {lab_pin.sym} 1480 360 0 0 {name=l21b lab=hold_n}
C {lab_pin.sym} 1520 390 0 1 {name=l21c lab=VSS}
C {lab_pin.sym} 1520 360 0 1 {name=l21d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPQ1a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 470 0 1 {name=l22a lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l22b lab=set_n}
C {lab_pin.sym} 1520 530 0 1 {name=l22c lab=hold}
C {lab_pin.sym} 1520 500 0 1 {name=l22d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 640 0 0 {name=MPQ1b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 610 0 1 {name=l23a lab=VDD}
C {lab_pin.sym} 1480 640 0 0 {name=l23b lab=hold_n}
C {lab_pin.sym} 1520 670 0 1 {name=l23c lab=hold}
C {lab_pin.sym} 1520 640 0 1 {name=l23d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MNQ2a l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 750 0 1 {name=l24a lab=hold_n}
C {lab_pin.sym} 1480 780 0 0 {name=l24b lab=reset_n}
C {lab_pin.sym} 1520 810 0 1 {name=l24c lab=sQ2_0}
C {lab_pin.sym} 1520 780 0 1 {name=l24d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MNQ2b l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2220 -230 0 1 {name=l25a lab=sQ2_0}
C {lab_pin.sym} 2180 -200 0 0 {name=l25b lab=hold}
C {lab_pin.sym} 2220 -170 0 1 {name=l25c lab=VSS}
C {lab_pin.sym} 2220 -200 0 1 {name=l25d lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -60 0 0 {name=MPQ2a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 -90 0 1 {name=l26a lab=VDD}
C {lab_pin.sym} 2180 -60 0 0 {name=l26b lab=reset_n}
C {lab_pin.sym} 2220 -30 0 1 {name=l26c lab=hold_n}
C {lab_pin.sym} 2220 -60 0 1 {name=l26d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 80 0 0 {name=MPQ2b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 50 0 1 {name=l27a lab=VDD}
C {lab_pin.sym} 2180 80 0 0 {name=l27b lab=hold}
C {lab_pin.sym} 2220 110 0 1 {name=l27c lab=hold_n}
C {lab_pin.sym} 2220 80 0 1 {name=l27d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 220 0 0 {name=MNO l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2220 190 0 1 {name=l28a lab=Q}
C {lab_pin.sym} 2180 220 0 0 {name=l28b lab=hold_n}
C {lab_pin.sym} 2220 250 0 1 {name=l28c lab=VSS}
C {lab_pin.sym} 2220 220 0 1 {name=l28d lab=VSS}
T {drives 10 fF in under 0.1 ns} 2260 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 360 0 0 {name=MPO l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2220 330 0 1 {name=l29a lab=VDD}
C {lab_pin.sym} 2180 360 0 0 {name=l29b lab=hold_n}
C {lab_pin.sym} 2220 390 0 1 {name=l29c lab=Q}
C {lab_pin.sym} 2220 360 0 1 {name=l29d lab=VDD}
