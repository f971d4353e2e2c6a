* SIBRA-64 macro

.subckt sibra64_macro CLK RST_N CS WE A0 A1 A2 A3 A4 A5 A6 A7 A8 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VRET VSS VSSA

* Supply of each part through its own 0 V source, so that a bench can take the power by part
* from the current of each: i(v.xdut.vbitline), for example
vcontrol VDD vdd_control 0
vtiming VDD vdd_timing 0
vrow VDD vdd_row 0
vbitline VDD vdd_bitline 0
vcolumn VDD vdd_column 0
varray VDD vdd_array 0

* controller as routed, kit standard cells with its clock tree
xctrl CLK RST_N CS WE A0 A1 A2 A3 A4 A5 A6 A7 A8 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP
+ AR3 AR4 AR5 AR6 AR7 AR8 EN COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 WEN ISO RET READY CLK_WL vdd_control VSS sibra64_ctrl

* Self-timed wordline enable: WLEN falls a few gates after SAE in a read and after a
* write-tracking delay in a write, so the unselected columns swing only a few hundred mV.
xwlen CLK_WL EN WEN ISO SAE WLEN PRE_N vdd_timing VSS sibra64_wlen
xsadly WLEN WEN ISO SAE vdd_timing VSS sibra64_sadly

* row decoder
xdec AR3 AR4 AR5 AR6 AR7 AR8 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31
+ WL32 WL33 WL34 WL35 WL36 WL37 WL38 WL39 WL40 WL41 WL42 WL43 WL44 WL45 WL46 WL47
+ WL48 WL49 WL50 WL51 WL52 WL53 WL54 WL55 WL56 WL57 WL58 WL59 WL60 WL61 WL62 WL63
+ vdd_row VSS sibra64_rowdec

* Array on its own rail and ground pin. The benches give this instance either the whole
* 64 x 64 array or the reduced one, under the same subcircuit name.
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BL16 BL17 BL18 BL19 BL20 BL21 BL22 BL23 BL24 BL25 BL26 BL27 BL28 BL29 BL30 BL31
+ BL32 BL33 BL34 BL35 BL36 BL37 BL38 BL39 BL40 BL41 BL42 BL43 BL44 BL45 BL46 BL47
+ BL48 BL49 BL50 BL51 BL52 BL53 BL54 BL55 BL56 BL57 BL58 BL59 BL60 BL61 BL62 BL63
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ BLB16 BLB17 BLB18 BLB19 BLB20 BLB21 BLB22 BLB23 BLB24 BLB25 BLB26 BLB27 BLB28 BLB29 BLB30 BLB31
+ BLB32 BLB33 BLB34 BLB35 BLB36 BLB37 BLB38 BLB39 BLB40 BLB41 BLB42 BLB43 BLB44 BLB45 BLB46 BLB47
+ BLB48 BLB49 BLB50 BLB51 BLB52 BLB53 BLB54 BLB55 BLB56 BLB57 BLB58 BLB59 BLB60 BLB61 BLB62 BLB63
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31
+ WL32 WL33 WL34 WL35 WL36 WL37 WL38 WL39 WL40 WL41 WL42 WL43 WL44 WL45 WL46 WL47
+ WL48 WL49 WL50 WL51 WL52 WL53 WL54 WL55 WL56 WL57 WL58 WL59 WL60 WL61 WL62 WL63
+ VDDA VSSA sibra64_array
xheader vdd_array VRET VDDA RET VSS sibra64_header

* bit slices, bit k on columns 8k to 8k + 7
xslice0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7
+ PRE_N COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 DW0 WEN WLEN SAE Q0 vdd_bitline vdd_column VSS sibra64_colio
xslice1 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PRE_N COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 DW1 WEN WLEN SAE Q1 vdd_bitline vdd_column VSS sibra64_colio
xslice2 BL16 BL17 BL18 BL19 BL20 BL21 BL22 BL23 BLB16 BLB17 BLB18 BLB19 BLB20 BLB21 BLB22 BLB23
+ PRE_N COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 DW2 WEN WLEN SAE Q2 vdd_bitline vdd_column VSS sibra64_colio
xslice3 BL24 BL25 BL26 BL27 BL28 BL29 BL30 BL31 BLB24 BLB25 BLB26 BLB27 BLB28 BLB29 BLB30 BLB31
+ PRE_N COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 DW3 WEN WLEN SAE Q3 vdd_bitline vdd_column VSS sibra64_colio
xslice4 BL32 BL33 BL34 BL35 BL36 BL37 BL38 BL39 BLB32 BLB33 BLB34 BLB35 BLB36 BLB37 BLB38 BLB39
+ PRE_N COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 DW4 WEN WLEN SAE Q4 vdd_bitline vdd_column VSS sibra64_colio
xslice5 BL40 BL41 BL42 BL43 BL44 BL45 BL46 BL47 BLB40 BLB41 BLB42 BLB43 BLB44 BLB45 BLB46 BLB47
+ PRE_N COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 DW5 WEN WLEN SAE Q5 vdd_bitline vdd_column VSS sibra64_colio
xslice6 BL48 BL49 BL50 BL51 BL52 BL53 BL54 BL55 BLB48 BLB49 BLB50 BLB51 BLB52 BLB53 BLB54 BLB55
+ PRE_N COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 DW6 WEN WLEN SAE Q6 vdd_bitline vdd_column VSS sibra64_colio
xslice7 BL56 BL57 BL58 BL59 BL60 BL61 BL62 BL63 BLB56 BLB57 BLB58 BLB59 BLB60 BLB61 BLB62 BLB63
+ PRE_N COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 DW7 WEN WLEN SAE Q7 vdd_bitline vdd_column VSS sibra64_colio

* Periphery lines that run across all 64 columns, 645 um at about 0.2 fF/um. The wordlines,
* bitlines and VDDA wiring come with the bit cells, the predecode lines with the decoder.
cpre PRE_N VSS 130f
csae SAE VSS 130f
cwlen WLEN VSS 130f
cwen WEN VSS 130f
ccol0 COL0 VSS 130f
ccol1 COL1 VSS 130f
ccol2 COL2 VSS 130f
ccol3 COL3 VSS 130f
ccol4 COL4 VSS 130f
ccol5 COL5 VSS 130f
ccol6 COL6 VSS 130f
ccol7 COL7 VSS 130f
* n-well of the array on VDDA, which the extraction leaves out: 4,096 tiles of 25 um2 of
* well with their edges
cvdda VDDA VSS 24p
.ends sibra64_macro
