* SIBRA bit slice

.subckt sibra_colio BL0 BLB0 BL1 BLB1 PRE_N COL0 COL1 D WE WLEN SAE Q VDD VSS

* precharge and equalize
xpre0 BL0 BLB0 PRE_N VDD sibra_precharge
xpre1 BL1 BLB1 PRE_N VDD sibra_precharge

* column mux and write driver
xmux BL0 BLB0 BL1 BLB1 COL0 COL1 D WE WLEN DL DLB VDD VSS sibra_wdrv_mux

* sense amplifier and output latch
xsa DL DLB SAE Q VDD VSS sibra_sa
.ends sibra_colio
