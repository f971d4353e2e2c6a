* Thresholded RC nodes in the bit cell's place
.subckt sibra_bitcell BL BLB WL VDDA VSS

* q rests low and qb high, each on an RC of 20 ns, a hundred times the pulse
Rq q VSS 400k
Cq q VSS 50f
Rqb qb VDDA 400k
Cqb qb VSS 50f

* latch over once q rises vtrip above VSS or qb falls vtrip below VDDA
Sq_up VDDA q q VSS trip
Sq_down qb VSS q VSS trip
Sqb_down qb VSS VDDA qb trip
Sqb_up VDDA q VDDA qb trip
.model trip sw vt=0.4 vh=1m ron=10 roff=1e12

* unused ports
Rbl BL VSS 1g
Rblb BLB VSS 1g
Rwl WL VSS 1g
.ends
