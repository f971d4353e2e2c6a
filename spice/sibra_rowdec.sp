* SIBRA row decoder

.subckt sibra_rowdec AR1 AR2 AR3 AR4 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 VDD VSS

* address complements
xia1 AR1 ar1_n VDD VSS sibra_inv
xia2 AR2 ar2_n VDD VSS sibra_inv
xia3 AR3 ar3_n VDD VSS sibra_inv
xia4 AR4 ar4_n VDD VSS sibra_inv

* predecode A[2:1]
xna0 ar1_n ar2_n pa0_n VDD VSS sibra_nand2
xna1 AR1 ar2_n pa1_n VDD VSS sibra_nand2
xna2 ar1_n AR2 pa2_n VDD VSS sibra_nand2
xna3 AR1 AR2 pa3_n VDD VSS sibra_nand2
xpa0 pa0_n pa0 VDD VSS sibra_inv
xpa1 pa1_n pa1 VDD VSS sibra_inv
xpa2 pa2_n pa2 VDD VSS sibra_inv
xpa3 pa3_n pa3 VDD VSS sibra_inv

* predecode A[4:3]
xnb0 ar3_n ar4_n db0_n VDD VSS sibra_nand2
xnb1 AR3 ar4_n db1_n VDD VSS sibra_nand2
xnb2 ar3_n AR4 db2_n VDD VSS sibra_nand2
xnb3 AR3 AR4 db3_n VDD VSS sibra_nand2
xdb0 db0_n db0 VDD VSS sibra_inv
xdb1 db1_n db1 VDD VSS sibra_inv
xdb2 db2_n db2 VDD VSS sibra_inv
xdb3 db3_n db3 VDD VSS sibra_inv

* gate A[4:3] lines with WLEN, so only WLEN opens a wordline
xgb0 db0 WLEN pb0_n VDD VSS sibra_nand2
xgb1 db1 WLEN pb1_n VDD VSS sibra_nand2
xgb2 db2 WLEN pb2_n VDD VSS sibra_nand2
xgb3 db3 WLEN pb3_n VDD VSS sibra_nand2
xpb0 pb0_n pb0 VDD VSS sibra_inv
xpb1 pb1_n pb1 VDD VSS sibra_inv
xpb2 pb2_n pb2 VDD VSS sibra_inv
xpb3 pb3_n pb3 VDD VSS sibra_inv

* final NAND2 and wordline drivers, row = 4 x A[4:3] + A[2:1]
xnw0 pa0 pb0 wl0_n VDD VSS sibra_nand2
xnw1 pa1 pb0 wl1_n VDD VSS sibra_nand2
xnw2 pa2 pb0 wl2_n VDD VSS sibra_nand2
xnw3 pa3 pb0 wl3_n VDD VSS sibra_nand2
xnw4 pa0 pb1 wl4_n VDD VSS sibra_nand2
xnw5 pa1 pb1 wl5_n VDD VSS sibra_nand2
xnw6 pa2 pb1 wl6_n VDD VSS sibra_nand2
xnw7 pa3 pb1 wl7_n VDD VSS sibra_nand2
xnw8 pa0 pb2 wl8_n VDD VSS sibra_nand2
xnw9 pa1 pb2 wl9_n VDD VSS sibra_nand2
xnw10 pa2 pb2 wl10_n VDD VSS sibra_nand2
xnw11 pa3 pb2 wl11_n VDD VSS sibra_nand2
xnw12 pa0 pb3 wl12_n VDD VSS sibra_nand2
xnw13 pa1 pb3 wl13_n VDD VSS sibra_nand2
xnw14 pa2 pb3 wl14_n VDD VSS sibra_nand2
xnw15 pa3 pb3 wl15_n VDD VSS sibra_nand2
xwd0 wl0_n WL0 VDD VSS sibra_wldrv
xwd1 wl1_n WL1 VDD VSS sibra_wldrv
xwd2 wl2_n WL2 VDD VSS sibra_wldrv
xwd3 wl3_n WL3 VDD VSS sibra_wldrv
xwd4 wl4_n WL4 VDD VSS sibra_wldrv
xwd5 wl5_n WL5 VDD VSS sibra_wldrv
xwd6 wl6_n WL6 VDD VSS sibra_wldrv
xwd7 wl7_n WL7 VDD VSS sibra_wldrv
xwd8 wl8_n WL8 VDD VSS sibra_wldrv
xwd9 wl9_n WL9 VDD VSS sibra_wldrv
xwd10 wl10_n WL10 VDD VSS sibra_wldrv
xwd11 wl11_n WL11 VDD VSS sibra_wldrv
xwd12 wl12_n WL12 VDD VSS sibra_wldrv
xwd13 wl13_n WL13 VDD VSS sibra_wldrv
xwd14 wl14_n WL14 VDD VSS sibra_wldrv
xwd15 wl15_n WL15 VDD VSS sibra_wldrv
.ends sibra_rowdec
