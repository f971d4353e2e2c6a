* SIBRA-64 row decoder, typed out by scripts/type_rowdec64.py; edit that script, not this file

.subckt sibra64_rowdec AR3 AR4 AR5 AR6 AR7 AR8 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8
+ WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24
+ WL25 WL26 WL27 WL28 WL29 WL30 WL31 WL32 WL33 WL34 WL35 WL36 WL37 WL38 WL39 WL40
+ WL41 WL42 WL43 WL44 WL45 WL46 WL47 WL48 WL49 WL50 WL51 WL52 WL53 WL54 WL55 WL56
+ WL57 WL58 WL59 WL60 WL61 WL62 WL63 VDD VSS

* address complements
xiar3 AR3 ar3_n VDD VSS sibra_inv
xiar4 AR4 ar4_n VDD VSS sibra_inv
xiar5 AR5 ar5_n VDD VSS sibra_inv
xiar6 AR6 ar6_n VDD VSS sibra_inv
xiar7 AR7 ar7_n VDD VSS sibra_inv
xiar8 AR8 ar8_n VDD VSS sibra_inv

* predecode AR4:AR3
xnpa0 ar3_n ar4_n pa0_n VDD VSS sibra_nand2
xdpa0 pa0_n pa0 VDD VSS sibra64_pdrv
cpa0 pa0 VSS 70f
xnpa1 AR3 ar4_n pa1_n VDD VSS sibra_nand2
xdpa1 pa1_n pa1 VDD VSS sibra64_pdrv
cpa1 pa1 VSS 70f
xnpa2 ar3_n AR4 pa2_n VDD VSS sibra_nand2
xdpa2 pa2_n pa2 VDD VSS sibra64_pdrv
cpa2 pa2 VSS 70f
xnpa3 AR3 AR4 pa3_n VDD VSS sibra_nand2
xdpa3 pa3_n pa3 VDD VSS sibra64_pdrv
cpa3 pa3 VSS 70f

* predecode AR6:AR5
xnpb0 ar5_n ar6_n pb0_n VDD VSS sibra_nand2
xdpb0 pb0_n pb0 VDD VSS sibra64_pdrv
cpb0 pb0 VSS 70f
xnpb1 AR5 ar6_n pb1_n VDD VSS sibra_nand2
xdpb1 pb1_n pb1 VDD VSS sibra64_pdrv
cpb1 pb1 VSS 70f
xnpb2 ar5_n AR6 pb2_n VDD VSS sibra_nand2
xdpb2 pb2_n pb2 VDD VSS sibra64_pdrv
cpb2 pb2 VSS 70f
xnpb3 AR5 AR6 pb3_n VDD VSS sibra_nand2
xdpb3 pb3_n pb3 VDD VSS sibra64_pdrv
cpb3 pb3 VSS 70f

* predecode AR8:AR7, gated by WLEN
xnpc0 WLEN ar7_n ar8_n pc0_n VDD VSS sibra64_nand3
xdpc0 pc0_n pc0 VDD VSS sibra64_pdrv
cpc0 pc0 VSS 70f
xnpc1 WLEN AR7 ar8_n pc1_n VDD VSS sibra64_nand3
xdpc1 pc1_n pc1 VDD VSS sibra64_pdrv
cpc1 pc1 VSS 70f
xnpc2 WLEN ar7_n AR8 pc2_n VDD VSS sibra64_nand3
xdpc2 pc2_n pc2 VDD VSS sibra64_pdrv
cpc2 pc2 VSS 70f
xnpc3 WLEN AR7 AR8 pc3_n VDD VSS sibra64_nand3
xdpc3 pc3_n pc3 VDD VSS sibra64_pdrv
cpc3 pc3 VSS 70f

* row NAND3, the WLEN-gated line nearest the output, and the wordline drivers
xnw0 pc0 pb0 pa0 wl0_n VDD VSS sibra64_nand3
xwd0 wl0_n WL0 VDD VSS sibra64_wldrv
xnw1 pc0 pb0 pa1 wl1_n VDD VSS sibra64_nand3
xwd1 wl1_n WL1 VDD VSS sibra64_wldrv
xnw2 pc0 pb0 pa2 wl2_n VDD VSS sibra64_nand3
xwd2 wl2_n WL2 VDD VSS sibra64_wldrv
xnw3 pc0 pb0 pa3 wl3_n VDD VSS sibra64_nand3
xwd3 wl3_n WL3 VDD VSS sibra64_wldrv
xnw4 pc0 pb1 pa0 wl4_n VDD VSS sibra64_nand3
xwd4 wl4_n WL4 VDD VSS sibra64_wldrv
xnw5 pc0 pb1 pa1 wl5_n VDD VSS sibra64_nand3
xwd5 wl5_n WL5 VDD VSS sibra64_wldrv
xnw6 pc0 pb1 pa2 wl6_n VDD VSS sibra64_nand3
xwd6 wl6_n WL6 VDD VSS sibra64_wldrv
xnw7 pc0 pb1 pa3 wl7_n VDD VSS sibra64_nand3
xwd7 wl7_n WL7 VDD VSS sibra64_wldrv
xnw8 pc0 pb2 pa0 wl8_n VDD VSS sibra64_nand3
xwd8 wl8_n WL8 VDD VSS sibra64_wldrv
xnw9 pc0 pb2 pa1 wl9_n VDD VSS sibra64_nand3
xwd9 wl9_n WL9 VDD VSS sibra64_wldrv
xnw10 pc0 pb2 pa2 wl10_n VDD VSS sibra64_nand3
xwd10 wl10_n WL10 VDD VSS sibra64_wldrv
xnw11 pc0 pb2 pa3 wl11_n VDD VSS sibra64_nand3
xwd11 wl11_n WL11 VDD VSS sibra64_wldrv
xnw12 pc0 pb3 pa0 wl12_n VDD VSS sibra64_nand3
xwd12 wl12_n WL12 VDD VSS sibra64_wldrv
xnw13 pc0 pb3 pa1 wl13_n VDD VSS sibra64_nand3
xwd13 wl13_n WL13 VDD VSS sibra64_wldrv
xnw14 pc0 pb3 pa2 wl14_n VDD VSS sibra64_nand3
xwd14 wl14_n WL14 VDD VSS sibra64_wldrv
xnw15 pc0 pb3 pa3 wl15_n VDD VSS sibra64_nand3
xwd15 wl15_n WL15 VDD VSS sibra64_wldrv
xnw16 pc1 pb0 pa0 wl16_n VDD VSS sibra64_nand3
xwd16 wl16_n WL16 VDD VSS sibra64_wldrv
xnw17 pc1 pb0 pa1 wl17_n VDD VSS sibra64_nand3
xwd17 wl17_n WL17 VDD VSS sibra64_wldrv
xnw18 pc1 pb0 pa2 wl18_n VDD VSS sibra64_nand3
xwd18 wl18_n WL18 VDD VSS sibra64_wldrv
xnw19 pc1 pb0 pa3 wl19_n VDD VSS sibra64_nand3
xwd19 wl19_n WL19 VDD VSS sibra64_wldrv
xnw20 pc1 pb1 pa0 wl20_n VDD VSS sibra64_nand3
xwd20 wl20_n WL20 VDD VSS sibra64_wldrv
xnw21 pc1 pb1 pa1 wl21_n VDD VSS sibra64_nand3
xwd21 wl21_n WL21 VDD VSS sibra64_wldrv
xnw22 pc1 pb1 pa2 wl22_n VDD VSS sibra64_nand3
xwd22 wl22_n WL22 VDD VSS sibra64_wldrv
xnw23 pc1 pb1 pa3 wl23_n VDD VSS sibra64_nand3
xwd23 wl23_n WL23 VDD VSS sibra64_wldrv
xnw24 pc1 pb2 pa0 wl24_n VDD VSS sibra64_nand3
xwd24 wl24_n WL24 VDD VSS sibra64_wldrv
xnw25 pc1 pb2 pa1 wl25_n VDD VSS sibra64_nand3
xwd25 wl25_n WL25 VDD VSS sibra64_wldrv
xnw26 pc1 pb2 pa2 wl26_n VDD VSS sibra64_nand3
xwd26 wl26_n WL26 VDD VSS sibra64_wldrv
xnw27 pc1 pb2 pa3 wl27_n VDD VSS sibra64_nand3
xwd27 wl27_n WL27 VDD VSS sibra64_wldrv
xnw28 pc1 pb3 pa0 wl28_n VDD VSS sibra64_nand3
xwd28 wl28_n WL28 VDD VSS sibra64_wldrv
xnw29 pc1 pb3 pa1 wl29_n VDD VSS sibra64_nand3
xwd29 wl29_n WL29 VDD VSS sibra64_wldrv
xnw30 pc1 pb3 pa2 wl30_n VDD VSS sibra64_nand3
xwd30 wl30_n WL30 VDD VSS sibra64_wldrv
xnw31 pc1 pb3 pa3 wl31_n VDD VSS sibra64_nand3
xwd31 wl31_n WL31 VDD VSS sibra64_wldrv
xnw32 pc2 pb0 pa0 wl32_n VDD VSS sibra64_nand3
xwd32 wl32_n WL32 VDD VSS sibra64_wldrv
xnw33 pc2 pb0 pa1 wl33_n VDD VSS sibra64_nand3
xwd33 wl33_n WL33 VDD VSS sibra64_wldrv
xnw34 pc2 pb0 pa2 wl34_n VDD VSS sibra64_nand3
xwd34 wl34_n WL34 VDD VSS sibra64_wldrv
xnw35 pc2 pb0 pa3 wl35_n VDD VSS sibra64_nand3
xwd35 wl35_n WL35 VDD VSS sibra64_wldrv
xnw36 pc2 pb1 pa0 wl36_n VDD VSS sibra64_nand3
xwd36 wl36_n WL36 VDD VSS sibra64_wldrv
xnw37 pc2 pb1 pa1 wl37_n VDD VSS sibra64_nand3
xwd37 wl37_n WL37 VDD VSS sibra64_wldrv
xnw38 pc2 pb1 pa2 wl38_n VDD VSS sibra64_nand3
xwd38 wl38_n WL38 VDD VSS sibra64_wldrv
xnw39 pc2 pb1 pa3 wl39_n VDD VSS sibra64_nand3
xwd39 wl39_n WL39 VDD VSS sibra64_wldrv
xnw40 pc2 pb2 pa0 wl40_n VDD VSS sibra64_nand3
xwd40 wl40_n WL40 VDD VSS sibra64_wldrv
xnw41 pc2 pb2 pa1 wl41_n VDD VSS sibra64_nand3
xwd41 wl41_n WL41 VDD VSS sibra64_wldrv
xnw42 pc2 pb2 pa2 wl42_n VDD VSS sibra64_nand3
xwd42 wl42_n WL42 VDD VSS sibra64_wldrv
xnw43 pc2 pb2 pa3 wl43_n VDD VSS sibra64_nand3
xwd43 wl43_n WL43 VDD VSS sibra64_wldrv
xnw44 pc2 pb3 pa0 wl44_n VDD VSS sibra64_nand3
xwd44 wl44_n WL44 VDD VSS sibra64_wldrv
xnw45 pc2 pb3 pa1 wl45_n VDD VSS sibra64_nand3
xwd45 wl45_n WL45 VDD VSS sibra64_wldrv
xnw46 pc2 pb3 pa2 wl46_n VDD VSS sibra64_nand3
xwd46 wl46_n WL46 VDD VSS sibra64_wldrv
xnw47 pc2 pb3 pa3 wl47_n VDD VSS sibra64_nand3
xwd47 wl47_n WL47 VDD VSS sibra64_wldrv
xnw48 pc3 pb0 pa0 wl48_n VDD VSS sibra64_nand3
xwd48 wl48_n WL48 VDD VSS sibra64_wldrv
xnw49 pc3 pb0 pa1 wl49_n VDD VSS sibra64_nand3
xwd49 wl49_n WL49 VDD VSS sibra64_wldrv
xnw50 pc3 pb0 pa2 wl50_n VDD VSS sibra64_nand3
xwd50 wl50_n WL50 VDD VSS sibra64_wldrv
xnw51 pc3 pb0 pa3 wl51_n VDD VSS sibra64_nand3
xwd51 wl51_n WL51 VDD VSS sibra64_wldrv
xnw52 pc3 pb1 pa0 wl52_n VDD VSS sibra64_nand3
xwd52 wl52_n WL52 VDD VSS sibra64_wldrv
xnw53 pc3 pb1 pa1 wl53_n VDD VSS sibra64_nand3
xwd53 wl53_n WL53 VDD VSS sibra64_wldrv
xnw54 pc3 pb1 pa2 wl54_n VDD VSS sibra64_nand3
xwd54 wl54_n WL54 VDD VSS sibra64_wldrv
xnw55 pc3 pb1 pa3 wl55_n VDD VSS sibra64_nand3
xwd55 wl55_n WL55 VDD VSS sibra64_wldrv
xnw56 pc3 pb2 pa0 wl56_n VDD VSS sibra64_nand3
xwd56 wl56_n WL56 VDD VSS sibra64_wldrv
xnw57 pc3 pb2 pa1 wl57_n VDD VSS sibra64_nand3
xwd57 wl57_n WL57 VDD VSS sibra64_wldrv
xnw58 pc3 pb2 pa2 wl58_n VDD VSS sibra64_nand3
xwd58 wl58_n WL58 VDD VSS sibra64_wldrv
xnw59 pc3 pb2 pa3 wl59_n VDD VSS sibra64_nand3
xwd59 wl59_n WL59 VDD VSS sibra64_wldrv
xnw60 pc3 pb3 pa0 wl60_n VDD VSS sibra64_nand3
xwd60 wl60_n WL60 VDD VSS sibra64_wldrv
xnw61 pc3 pb3 pa1 wl61_n VDD VSS sibra64_nand3
xwd61 wl61_n WL61 VDD VSS sibra64_wldrv
xnw62 pc3 pb3 pa2 wl62_n VDD VSS sibra64_nand3
xwd62 wl62_n WL62 VDD VSS sibra64_wldrv
xnw63 pc3 pb3 pa3 wl63_n VDD VSS sibra64_nand3
xwd63 wl63_n WL63 VDD VSS sibra64_wldrv
.ends sibra64_rowdec
