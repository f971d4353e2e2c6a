* SIBRA-64 row decoder, typed out by scripts/type_rowdec64.py; edit that script, not this file

.subckt sibra64_rowdec AR3 AR4 AR5 AR6 AR7 AR8 RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9
+ RS10 RS11 RS12 RS13 RS14 RS15 RS16 RS17 RS18 RS19 RS20 RS21 RS22 RS23 RS24 RS25
+ RS26 RS27 RS28 RS29 RS30 RS31 RS32 RS33 RS34 RS35 RS36 RS37 RS38 RS39 RS40 RS41
+ RS42 RS43 RS44 RS45 RS46 RS47 RS48 RS49 RS50 RS51 RS52 RS53 RS54 RS55 RS56 RS57
+ RS58 RS59 RS60 RS61 RS62 RS63 VDD VSS

* address complements
xiar3 AR3 ar3_n VDD VSS sibra64_ainv
xiar4 AR4 ar4_n VDD VSS sibra64_ainv
xiar5 AR5 ar5_n VDD VSS sibra64_ainv
xiar6 AR6 ar6_n VDD VSS sibra64_ainv
xiar7 AR7 ar7_n VDD VSS sibra64_ainv
xiar8 AR8 ar8_n VDD VSS sibra64_ainv

* predecode AR4:AR3
xnpa0 ar3_n ar4_n pa0_n VDD VSS sibra64_pnand2
xdpa0 pa0_n pa0 VDD VSS sibra64_pdrv
cpa0 pa0 VSS 70f
xnpa1 AR3 ar4_n pa1_n VDD VSS sibra64_pnand2
xdpa1 pa1_n pa1 VDD VSS sibra64_pdrv
cpa1 pa1 VSS 70f
xnpa2 ar3_n AR4 pa2_n VDD VSS sibra64_pnand2
xdpa2 pa2_n pa2 VDD VSS sibra64_pdrv
cpa2 pa2 VSS 70f
xnpa3 AR3 AR4 pa3_n VDD VSS sibra64_pnand2
xdpa3 pa3_n pa3 VDD VSS sibra64_pdrv
cpa3 pa3 VSS 70f

* predecode AR6:AR5
xnpb0 ar5_n ar6_n pb0_n VDD VSS sibra64_pnand2
xdpb0 pb0_n pb0 VDD VSS sibra64_pdrv
cpb0 pb0 VSS 70f
xnpb1 AR5 ar6_n pb1_n VDD VSS sibra64_pnand2
xdpb1 pb1_n pb1 VDD VSS sibra64_pdrv
cpb1 pb1 VSS 70f
xnpb2 ar5_n AR6 pb2_n VDD VSS sibra64_pnand2
xdpb2 pb2_n pb2 VDD VSS sibra64_pdrv
cpb2 pb2 VSS 70f
xnpb3 AR5 AR6 pb3_n VDD VSS sibra64_pnand2
xdpb3 pb3_n pb3 VDD VSS sibra64_pdrv
cpb3 pb3 VSS 70f

* predecode AR8:AR7
xnpc0 ar7_n ar8_n pc0_n VDD VSS sibra64_pnand2
xdpc0 pc0_n pc0 VDD VSS sibra64_pdrv
cpc0 pc0 VSS 70f
xnpc1 AR7 ar8_n pc1_n VDD VSS sibra64_pnand2
xdpc1 pc1_n pc1 VDD VSS sibra64_pdrv
cpc1 pc1 VSS 70f
xnpc2 ar7_n AR8 pc2_n VDD VSS sibra64_pnand2
xdpc2 pc2_n pc2 VDD VSS sibra64_pdrv
cpc2 pc2 VSS 70f
xnpc3 AR7 AR8 pc3_n VDD VSS sibra64_pnand2
xdpc3 pc3_n pc3 VDD VSS sibra64_pdrv
cpc3 pc3 VSS 70f

* row NAND3 and row select drivers
xnw0 pc0 pb0 pa0 rs0_n VDD VSS sibra64_nand3
xrs0 rs0_n RS0 VDD VSS sibra64_rsdrv
xnw1 pc0 pb0 pa1 rs1_n VDD VSS sibra64_nand3
xrs1 rs1_n RS1 VDD VSS sibra64_rsdrv
xnw2 pc0 pb0 pa2 rs2_n VDD VSS sibra64_nand3
xrs2 rs2_n RS2 VDD VSS sibra64_rsdrv
xnw3 pc0 pb0 pa3 rs3_n VDD VSS sibra64_nand3
xrs3 rs3_n RS3 VDD VSS sibra64_rsdrv
xnw4 pc0 pb1 pa0 rs4_n VDD VSS sibra64_nand3
xrs4 rs4_n RS4 VDD VSS sibra64_rsdrv
xnw5 pc0 pb1 pa1 rs5_n VDD VSS sibra64_nand3
xrs5 rs5_n RS5 VDD VSS sibra64_rsdrv
xnw6 pc0 pb1 pa2 rs6_n VDD VSS sibra64_nand3
xrs6 rs6_n RS6 VDD VSS sibra64_rsdrv
xnw7 pc0 pb1 pa3 rs7_n VDD VSS sibra64_nand3
xrs7 rs7_n RS7 VDD VSS sibra64_rsdrv
xnw8 pc0 pb2 pa0 rs8_n VDD VSS sibra64_nand3
xrs8 rs8_n RS8 VDD VSS sibra64_rsdrv
xnw9 pc0 pb2 pa1 rs9_n VDD VSS sibra64_nand3
xrs9 rs9_n RS9 VDD VSS sibra64_rsdrv
xnw10 pc0 pb2 pa2 rs10_n VDD VSS sibra64_nand3
xrs10 rs10_n RS10 VDD VSS sibra64_rsdrv
xnw11 pc0 pb2 pa3 rs11_n VDD VSS sibra64_nand3
xrs11 rs11_n RS11 VDD VSS sibra64_rsdrv
xnw12 pc0 pb3 pa0 rs12_n VDD VSS sibra64_nand3
xrs12 rs12_n RS12 VDD VSS sibra64_rsdrv
xnw13 pc0 pb3 pa1 rs13_n VDD VSS sibra64_nand3
xrs13 rs13_n RS13 VDD VSS sibra64_rsdrv
xnw14 pc0 pb3 pa2 rs14_n VDD VSS sibra64_nand3
xrs14 rs14_n RS14 VDD VSS sibra64_rsdrv
xnw15 pc0 pb3 pa3 rs15_n VDD VSS sibra64_nand3
xrs15 rs15_n RS15 VDD VSS sibra64_rsdrv
xnw16 pc1 pb0 pa0 rs16_n VDD VSS sibra64_nand3
xrs16 rs16_n RS16 VDD VSS sibra64_rsdrv
xnw17 pc1 pb0 pa1 rs17_n VDD VSS sibra64_nand3
xrs17 rs17_n RS17 VDD VSS sibra64_rsdrv
xnw18 pc1 pb0 pa2 rs18_n VDD VSS sibra64_nand3
xrs18 rs18_n RS18 VDD VSS sibra64_rsdrv
xnw19 pc1 pb0 pa3 rs19_n VDD VSS sibra64_nand3
xrs19 rs19_n RS19 VDD VSS sibra64_rsdrv
xnw20 pc1 pb1 pa0 rs20_n VDD VSS sibra64_nand3
xrs20 rs20_n RS20 VDD VSS sibra64_rsdrv
xnw21 pc1 pb1 pa1 rs21_n VDD VSS sibra64_nand3
xrs21 rs21_n RS21 VDD VSS sibra64_rsdrv
xnw22 pc1 pb1 pa2 rs22_n VDD VSS sibra64_nand3
xrs22 rs22_n RS22 VDD VSS sibra64_rsdrv
xnw23 pc1 pb1 pa3 rs23_n VDD VSS sibra64_nand3
xrs23 rs23_n RS23 VDD VSS sibra64_rsdrv
xnw24 pc1 pb2 pa0 rs24_n VDD VSS sibra64_nand3
xrs24 rs24_n RS24 VDD VSS sibra64_rsdrv
xnw25 pc1 pb2 pa1 rs25_n VDD VSS sibra64_nand3
xrs25 rs25_n RS25 VDD VSS sibra64_rsdrv
xnw26 pc1 pb2 pa2 rs26_n VDD VSS sibra64_nand3
xrs26 rs26_n RS26 VDD VSS sibra64_rsdrv
xnw27 pc1 pb2 pa3 rs27_n VDD VSS sibra64_nand3
xrs27 rs27_n RS27 VDD VSS sibra64_rsdrv
xnw28 pc1 pb3 pa0 rs28_n VDD VSS sibra64_nand3
xrs28 rs28_n RS28 VDD VSS sibra64_rsdrv
xnw29 pc1 pb3 pa1 rs29_n VDD VSS sibra64_nand3
xrs29 rs29_n RS29 VDD VSS sibra64_rsdrv
xnw30 pc1 pb3 pa2 rs30_n VDD VSS sibra64_nand3
xrs30 rs30_n RS30 VDD VSS sibra64_rsdrv
xnw31 pc1 pb3 pa3 rs31_n VDD VSS sibra64_nand3
xrs31 rs31_n RS31 VDD VSS sibra64_rsdrv
xnw32 pc2 pb0 pa0 rs32_n VDD VSS sibra64_nand3
xrs32 rs32_n RS32 VDD VSS sibra64_rsdrv
xnw33 pc2 pb0 pa1 rs33_n VDD VSS sibra64_nand3
xrs33 rs33_n RS33 VDD VSS sibra64_rsdrv
xnw34 pc2 pb0 pa2 rs34_n VDD VSS sibra64_nand3
xrs34 rs34_n RS34 VDD VSS sibra64_rsdrv
xnw35 pc2 pb0 pa3 rs35_n VDD VSS sibra64_nand3
xrs35 rs35_n RS35 VDD VSS sibra64_rsdrv
xnw36 pc2 pb1 pa0 rs36_n VDD VSS sibra64_nand3
xrs36 rs36_n RS36 VDD VSS sibra64_rsdrv
xnw37 pc2 pb1 pa1 rs37_n VDD VSS sibra64_nand3
xrs37 rs37_n RS37 VDD VSS sibra64_rsdrv
xnw38 pc2 pb1 pa2 rs38_n VDD VSS sibra64_nand3
xrs38 rs38_n RS38 VDD VSS sibra64_rsdrv
xnw39 pc2 pb1 pa3 rs39_n VDD VSS sibra64_nand3
xrs39 rs39_n RS39 VDD VSS sibra64_rsdrv
xnw40 pc2 pb2 pa0 rs40_n VDD VSS sibra64_nand3
xrs40 rs40_n RS40 VDD VSS sibra64_rsdrv
xnw41 pc2 pb2 pa1 rs41_n VDD VSS sibra64_nand3
xrs41 rs41_n RS41 VDD VSS sibra64_rsdrv
xnw42 pc2 pb2 pa2 rs42_n VDD VSS sibra64_nand3
xrs42 rs42_n RS42 VDD VSS sibra64_rsdrv
xnw43 pc2 pb2 pa3 rs43_n VDD VSS sibra64_nand3
xrs43 rs43_n RS43 VDD VSS sibra64_rsdrv
xnw44 pc2 pb3 pa0 rs44_n VDD VSS sibra64_nand3
xrs44 rs44_n RS44 VDD VSS sibra64_rsdrv
xnw45 pc2 pb3 pa1 rs45_n VDD VSS sibra64_nand3
xrs45 rs45_n RS45 VDD VSS sibra64_rsdrv
xnw46 pc2 pb3 pa2 rs46_n VDD VSS sibra64_nand3
xrs46 rs46_n RS46 VDD VSS sibra64_rsdrv
xnw47 pc2 pb3 pa3 rs47_n VDD VSS sibra64_nand3
xrs47 rs47_n RS47 VDD VSS sibra64_rsdrv
xnw48 pc3 pb0 pa0 rs48_n VDD VSS sibra64_nand3
xrs48 rs48_n RS48 VDD VSS sibra64_rsdrv
xnw49 pc3 pb0 pa1 rs49_n VDD VSS sibra64_nand3
xrs49 rs49_n RS49 VDD VSS sibra64_rsdrv
xnw50 pc3 pb0 pa2 rs50_n VDD VSS sibra64_nand3
xrs50 rs50_n RS50 VDD VSS sibra64_rsdrv
xnw51 pc3 pb0 pa3 rs51_n VDD VSS sibra64_nand3
xrs51 rs51_n RS51 VDD VSS sibra64_rsdrv
xnw52 pc3 pb1 pa0 rs52_n VDD VSS sibra64_nand3
xrs52 rs52_n RS52 VDD VSS sibra64_rsdrv
xnw53 pc3 pb1 pa1 rs53_n VDD VSS sibra64_nand3
xrs53 rs53_n RS53 VDD VSS sibra64_rsdrv
xnw54 pc3 pb1 pa2 rs54_n VDD VSS sibra64_nand3
xrs54 rs54_n RS54 VDD VSS sibra64_rsdrv
xnw55 pc3 pb1 pa3 rs55_n VDD VSS sibra64_nand3
xrs55 rs55_n RS55 VDD VSS sibra64_rsdrv
xnw56 pc3 pb2 pa0 rs56_n VDD VSS sibra64_nand3
xrs56 rs56_n RS56 VDD VSS sibra64_rsdrv
xnw57 pc3 pb2 pa1 rs57_n VDD VSS sibra64_nand3
xrs57 rs57_n RS57 VDD VSS sibra64_rsdrv
xnw58 pc3 pb2 pa2 rs58_n VDD VSS sibra64_nand3
xrs58 rs58_n RS58 VDD VSS sibra64_rsdrv
xnw59 pc3 pb2 pa3 rs59_n VDD VSS sibra64_nand3
xrs59 rs59_n RS59 VDD VSS sibra64_rsdrv
xnw60 pc3 pb3 pa0 rs60_n VDD VSS sibra64_nand3
xrs60 rs60_n RS60 VDD VSS sibra64_rsdrv
xnw61 pc3 pb3 pa1 rs61_n VDD VSS sibra64_nand3
xrs61 rs61_n RS61 VDD VSS sibra64_rsdrv
xnw62 pc3 pb3 pa2 rs62_n VDD VSS sibra64_nand3
xrs62 rs62_n RS62 VDD VSS sibra64_rsdrv
xnw63 pc3 pb3 pa3 rs63_n VDD VSS sibra64_nand3
xrs63 rs63_n RS63 VDD VSS sibra64_rsdrv
.ends sibra64_rowdec
