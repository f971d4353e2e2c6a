* SIBRA macro

.subckt sibra_macro CLK RST_N CS WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VRET VSS VSSA

* controller as routed, kit standard cells with its clock tree
xctrl CLK RST_N CS WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP AR1 AR2 AR3 AR4 EN COL0 COL1
+ DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 WEN ISO RET READY CLK_WL VDD VSS sibra_ctrl

* Wordline enable, precharge timing and sense enable. The replica is clocked from CLK_WL, a
* leaf of the controller's clock tree, so it starts with the flip-flops that launch the
* address and EN rather than a tree latency ahead of them.
xwlen CLK_WL EN ISO WLEN PRE_N VDD VSS sibra_wlen
xsadly WLEN WEN ISO SAE VDD VSS sibra_sadly

* row decoder
xdec AR1 AR2 AR3 AR4 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS sibra_rowdec

* Array on its own rail and its own ground pin, so a bench can read every current into the
* array. A 0 V source from VSS to VSSA inside the macro made the transient start take minutes.
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSSA sibra_array
xheader VDD VRET VDDA RET VSS sibra_header

* bit slices, bit k on columns 2k and 2k+1
xslice0 BL0 BLB0 BL1 BLB1 PRE_N COL0 COL1 DW0 WEN WLEN SAE Q0 VDD VSS sibra_colio
xslice1 BL2 BLB2 BL3 BLB3 PRE_N COL0 COL1 DW1 WEN WLEN SAE Q1 VDD VSS sibra_colio
xslice2 BL4 BLB4 BL5 BLB5 PRE_N COL0 COL1 DW2 WEN WLEN SAE Q2 VDD VSS sibra_colio
xslice3 BL6 BLB6 BL7 BLB7 PRE_N COL0 COL1 DW3 WEN WLEN SAE Q3 VDD VSS sibra_colio
xslice4 BL8 BLB8 BL9 BLB9 PRE_N COL0 COL1 DW4 WEN WLEN SAE Q4 VDD VSS sibra_colio
xslice5 BL10 BLB10 BL11 BLB11 PRE_N COL0 COL1 DW5 WEN WLEN SAE Q5 VDD VSS sibra_colio
xslice6 BL12 BLB12 BL13 BLB13 PRE_N COL0 COL1 DW6 WEN WLEN SAE Q6 VDD VSS sibra_colio
xslice7 BL14 BLB14 BL15 BLB15 PRE_N COL0 COL1 DW7 WEN WLEN SAE Q7 VDD VSS sibra_colio

* Periphery lines that run across all 16 columns of the drawn array, 161 um at about
* 0.2 fF/um. The wordlines, bitlines and VDDA wiring come with the extracted bit cells.
cpre PRE_N VSS 32f
csae SAE VSS 32f
cwlen WLEN VSS 22f
ccol0 COL0 VSS 32f
ccol1 COL1 VSS 32f
cwen WEN VSS 32f
* n-well of the array on VDDA, which the extraction leaves out: 256 tiles of 25 um2 of
* well with their edges
cvdda VDDA VSS 1.5p
.ends sibra_macro
