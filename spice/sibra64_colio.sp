* SIBRA-64 bit slice

.subckt sibra64_colio BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7
+ PRE_N0 PRE_N1 PRE_N2 PRE_N3 PRE_N4 PRE_N5 PRE_N6 PRE_N7 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ D WE WLEN SAE Q VDDPRE VDD VSS

* precharge and equalize, column w of the slice on the precharge line of column select w
xpre0 BL0 BLB0 PRE_N0 VDDPRE sibra64_precharge
xpre1 BL1 BLB1 PRE_N1 VDDPRE sibra64_precharge
xpre2 BL2 BLB2 PRE_N2 VDDPRE sibra64_precharge
xpre3 BL3 BLB3 PRE_N3 VDDPRE sibra64_precharge
xpre4 BL4 BLB4 PRE_N4 VDDPRE sibra64_precharge
xpre5 BL5 BLB5 PRE_N5 VDDPRE sibra64_precharge
xpre6 BL6 BLB6 PRE_N6 VDDPRE sibra64_precharge
xpre7 BL7 BLB7 PRE_N7 VDDPRE sibra64_precharge

* column mux and write driver
xmux BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 D WE WLEN DL DLB VDD VSS sibra64_mux

* data lines between the eight gates and the sense amplifier, about 60 um
cdl DL VSS 12f
cdlb DLB VSS 12f

* sense amplifier and output latch
xsa DL DLB SAE Q VDD VSS sibra_sa
.ends sibra64_colio
