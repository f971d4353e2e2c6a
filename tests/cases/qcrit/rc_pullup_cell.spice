* Pulled-up RC node in the bit cell's place

* A resistor under a PMOS-like name stands in for the pull-up, so that the offset sweep moves its source
.subckt rc_pmos d g s b
Rchannel d s 400k
.ends

* A fixed plate under the MIM's name, which the bare cell loses
.subckt cap_cmim plus minus
Cplate plus minus 20f
.ends

.subckt sibra_bitcell BL BLB WL VDDA VSS

* q rests at the pull-up's source and qb low, each on 20 fF plus 20 fF of plate
Xpu q qb VDDA VDDA rc_pmos
Cq q VSS 20f
XC1 q VSS cap_cmim
Rqb qb VSS 400k
Cqb qb VSS 20f
XC2 qb VSS cap_cmim

* latch over once q falls below 0.2 V
Sq_down q VSS VSS q trip
Sqb_up VDDA qb VSS q trip
.model trip sw vt=-0.2 vh=1m ron=10 roff=1e12

* unused ports
Rbl BL VSS 1g
Rblb BLB VSS 1g
Rwl WL VSS 1g
.ends
