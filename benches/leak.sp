* SIBRA array leakage at the retention rail
* typed out by scripts/type_leak.py; edit that script, not this file

.include ../build/cells/sibra_bitcell.spice
.include ../spice/sibra_array.sp

* retention rail straight onto VDDA, every wordline held low
Vvret vdda 0 {vret}
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 sibra_array

* floating bitlines, each with 25 fF of wire; the operating point sets their level
* from the leakage of their own cells
Cbl0 bl0 0 25f
Cbl1 bl1 0 25f
Cbl2 bl2 0 25f
Cbl3 bl3 0 25f
Cbl4 bl4 0 25f
Cbl5 bl5 0 25f
Cbl6 bl6 0 25f
Cbl7 bl7 0 25f
Cbl8 bl8 0 25f
Cbl9 bl9 0 25f
Cbl10 bl10 0 25f
Cbl11 bl11 0 25f
Cbl12 bl12 0 25f
Cbl13 bl13 0 25f
Cbl14 bl14 0 25f
Cbl15 bl15 0 25f
Cblb0 blb0 0 25f
Cblb1 blb1 0 25f
Cblb2 blb2 0 25f
Cblb3 blb3 0 25f
Cblb4 blb4 0 25f
Cblb5 blb5 0 25f
Cblb6 blb6 0 25f
Cblb7 blb7 0 25f
Cblb8 blb8 0 25f
Cblb9 blb9 0 25f
Cblb10 blb10 0 25f
Cblb11 blb11 0 25f
Cblb12 blb12 0 25f
Cblb13 blb13 0 25f
Cblb14 blb14 0 25f
Cblb15 blb15 0 25f

* checkerboard
.ic v(xarray.xr0c0.q)={vret} v(xarray.xr0c0.qb)=0
.ic v(xarray.xr0c1.qb)={vret} v(xarray.xr0c1.q)=0
.ic v(xarray.xr0c2.q)={vret} v(xarray.xr0c2.qb)=0
.ic v(xarray.xr0c3.qb)={vret} v(xarray.xr0c3.q)=0
.ic v(xarray.xr0c4.q)={vret} v(xarray.xr0c4.qb)=0
.ic v(xarray.xr0c5.qb)={vret} v(xarray.xr0c5.q)=0
.ic v(xarray.xr0c6.q)={vret} v(xarray.xr0c6.qb)=0
.ic v(xarray.xr0c7.qb)={vret} v(xarray.xr0c7.q)=0
.ic v(xarray.xr0c8.q)={vret} v(xarray.xr0c8.qb)=0
.ic v(xarray.xr0c9.qb)={vret} v(xarray.xr0c9.q)=0
.ic v(xarray.xr0c10.q)={vret} v(xarray.xr0c10.qb)=0
.ic v(xarray.xr0c11.qb)={vret} v(xarray.xr0c11.q)=0
.ic v(xarray.xr0c12.q)={vret} v(xarray.xr0c12.qb)=0
.ic v(xarray.xr0c13.qb)={vret} v(xarray.xr0c13.q)=0
.ic v(xarray.xr0c14.q)={vret} v(xarray.xr0c14.qb)=0
.ic v(xarray.xr0c15.qb)={vret} v(xarray.xr0c15.q)=0
.ic v(xarray.xr1c0.qb)={vret} v(xarray.xr1c0.q)=0
.ic v(xarray.xr1c1.q)={vret} v(xarray.xr1c1.qb)=0
.ic v(xarray.xr1c2.qb)={vret} v(xarray.xr1c2.q)=0
.ic v(xarray.xr1c3.q)={vret} v(xarray.xr1c3.qb)=0
.ic v(xarray.xr1c4.qb)={vret} v(xarray.xr1c4.q)=0
.ic v(xarray.xr1c5.q)={vret} v(xarray.xr1c5.qb)=0
.ic v(xarray.xr1c6.qb)={vret} v(xarray.xr1c6.q)=0
.ic v(xarray.xr1c7.q)={vret} v(xarray.xr1c7.qb)=0
.ic v(xarray.xr1c8.qb)={vret} v(xarray.xr1c8.q)=0
.ic v(xarray.xr1c9.q)={vret} v(xarray.xr1c9.qb)=0
.ic v(xarray.xr1c10.qb)={vret} v(xarray.xr1c10.q)=0
.ic v(xarray.xr1c11.q)={vret} v(xarray.xr1c11.qb)=0
.ic v(xarray.xr1c12.qb)={vret} v(xarray.xr1c12.q)=0
.ic v(xarray.xr1c13.q)={vret} v(xarray.xr1c13.qb)=0
.ic v(xarray.xr1c14.qb)={vret} v(xarray.xr1c14.q)=0
.ic v(xarray.xr1c15.q)={vret} v(xarray.xr1c15.qb)=0
.ic v(xarray.xr2c0.q)={vret} v(xarray.xr2c0.qb)=0
.ic v(xarray.xr2c1.qb)={vret} v(xarray.xr2c1.q)=0
.ic v(xarray.xr2c2.q)={vret} v(xarray.xr2c2.qb)=0
.ic v(xarray.xr2c3.qb)={vret} v(xarray.xr2c3.q)=0
.ic v(xarray.xr2c4.q)={vret} v(xarray.xr2c4.qb)=0
.ic v(xarray.xr2c5.qb)={vret} v(xarray.xr2c5.q)=0
.ic v(xarray.xr2c6.q)={vret} v(xarray.xr2c6.qb)=0
.ic v(xarray.xr2c7.qb)={vret} v(xarray.xr2c7.q)=0
.ic v(xarray.xr2c8.q)={vret} v(xarray.xr2c8.qb)=0
.ic v(xarray.xr2c9.qb)={vret} v(xarray.xr2c9.q)=0
.ic v(xarray.xr2c10.q)={vret} v(xarray.xr2c10.qb)=0
.ic v(xarray.xr2c11.qb)={vret} v(xarray.xr2c11.q)=0
.ic v(xarray.xr2c12.q)={vret} v(xarray.xr2c12.qb)=0
.ic v(xarray.xr2c13.qb)={vret} v(xarray.xr2c13.q)=0
.ic v(xarray.xr2c14.q)={vret} v(xarray.xr2c14.qb)=0
.ic v(xarray.xr2c15.qb)={vret} v(xarray.xr2c15.q)=0
.ic v(xarray.xr3c0.qb)={vret} v(xarray.xr3c0.q)=0
.ic v(xarray.xr3c1.q)={vret} v(xarray.xr3c1.qb)=0
.ic v(xarray.xr3c2.qb)={vret} v(xarray.xr3c2.q)=0
.ic v(xarray.xr3c3.q)={vret} v(xarray.xr3c3.qb)=0
.ic v(xarray.xr3c4.qb)={vret} v(xarray.xr3c4.q)=0
.ic v(xarray.xr3c5.q)={vret} v(xarray.xr3c5.qb)=0
.ic v(xarray.xr3c6.qb)={vret} v(xarray.xr3c6.q)=0
.ic v(xarray.xr3c7.q)={vret} v(xarray.xr3c7.qb)=0
.ic v(xarray.xr3c8.qb)={vret} v(xarray.xr3c8.q)=0
.ic v(xarray.xr3c9.q)={vret} v(xarray.xr3c9.qb)=0
.ic v(xarray.xr3c10.qb)={vret} v(xarray.xr3c10.q)=0
.ic v(xarray.xr3c11.q)={vret} v(xarray.xr3c11.qb)=0
.ic v(xarray.xr3c12.qb)={vret} v(xarray.xr3c12.q)=0
.ic v(xarray.xr3c13.q)={vret} v(xarray.xr3c13.qb)=0
.ic v(xarray.xr3c14.qb)={vret} v(xarray.xr3c14.q)=0
.ic v(xarray.xr3c15.q)={vret} v(xarray.xr3c15.qb)=0
.ic v(xarray.xr4c0.q)={vret} v(xarray.xr4c0.qb)=0
.ic v(xarray.xr4c1.qb)={vret} v(xarray.xr4c1.q)=0
.ic v(xarray.xr4c2.q)={vret} v(xarray.xr4c2.qb)=0
.ic v(xarray.xr4c3.qb)={vret} v(xarray.xr4c3.q)=0
.ic v(xarray.xr4c4.q)={vret} v(xarray.xr4c4.qb)=0
.ic v(xarray.xr4c5.qb)={vret} v(xarray.xr4c5.q)=0
.ic v(xarray.xr4c6.q)={vret} v(xarray.xr4c6.qb)=0
.ic v(xarray.xr4c7.qb)={vret} v(xarray.xr4c7.q)=0
.ic v(xarray.xr4c8.q)={vret} v(xarray.xr4c8.qb)=0
.ic v(xarray.xr4c9.qb)={vret} v(xarray.xr4c9.q)=0
.ic v(xarray.xr4c10.q)={vret} v(xarray.xr4c10.qb)=0
.ic v(xarray.xr4c11.qb)={vret} v(xarray.xr4c11.q)=0
.ic v(xarray.xr4c12.q)={vret} v(xarray.xr4c12.qb)=0
.ic v(xarray.xr4c13.qb)={vret} v(xarray.xr4c13.q)=0
.ic v(xarray.xr4c14.q)={vret} v(xarray.xr4c14.qb)=0
.ic v(xarray.xr4c15.qb)={vret} v(xarray.xr4c15.q)=0
.ic v(xarray.xr5c0.qb)={vret} v(xarray.xr5c0.q)=0
.ic v(xarray.xr5c1.q)={vret} v(xarray.xr5c1.qb)=0
.ic v(xarray.xr5c2.qb)={vret} v(xarray.xr5c2.q)=0
.ic v(xarray.xr5c3.q)={vret} v(xarray.xr5c3.qb)=0
.ic v(xarray.xr5c4.qb)={vret} v(xarray.xr5c4.q)=0
.ic v(xarray.xr5c5.q)={vret} v(xarray.xr5c5.qb)=0
.ic v(xarray.xr5c6.qb)={vret} v(xarray.xr5c6.q)=0
.ic v(xarray.xr5c7.q)={vret} v(xarray.xr5c7.qb)=0
.ic v(xarray.xr5c8.qb)={vret} v(xarray.xr5c8.q)=0
.ic v(xarray.xr5c9.q)={vret} v(xarray.xr5c9.qb)=0
.ic v(xarray.xr5c10.qb)={vret} v(xarray.xr5c10.q)=0
.ic v(xarray.xr5c11.q)={vret} v(xarray.xr5c11.qb)=0
.ic v(xarray.xr5c12.qb)={vret} v(xarray.xr5c12.q)=0
.ic v(xarray.xr5c13.q)={vret} v(xarray.xr5c13.qb)=0
.ic v(xarray.xr5c14.qb)={vret} v(xarray.xr5c14.q)=0
.ic v(xarray.xr5c15.q)={vret} v(xarray.xr5c15.qb)=0
.ic v(xarray.xr6c0.q)={vret} v(xarray.xr6c0.qb)=0
.ic v(xarray.xr6c1.qb)={vret} v(xarray.xr6c1.q)=0
.ic v(xarray.xr6c2.q)={vret} v(xarray.xr6c2.qb)=0
.ic v(xarray.xr6c3.qb)={vret} v(xarray.xr6c3.q)=0
.ic v(xarray.xr6c4.q)={vret} v(xarray.xr6c4.qb)=0
.ic v(xarray.xr6c5.qb)={vret} v(xarray.xr6c5.q)=0
.ic v(xarray.xr6c6.q)={vret} v(xarray.xr6c6.qb)=0
.ic v(xarray.xr6c7.qb)={vret} v(xarray.xr6c7.q)=0
.ic v(xarray.xr6c8.q)={vret} v(xarray.xr6c8.qb)=0
.ic v(xarray.xr6c9.qb)={vret} v(xarray.xr6c9.q)=0
.ic v(xarray.xr6c10.q)={vret} v(xarray.xr6c10.qb)=0
.ic v(xarray.xr6c11.qb)={vret} v(xarray.xr6c11.q)=0
.ic v(xarray.xr6c12.q)={vret} v(xarray.xr6c12.qb)=0
.ic v(xarray.xr6c13.qb)={vret} v(xarray.xr6c13.q)=0
.ic v(xarray.xr6c14.q)={vret} v(xarray.xr6c14.qb)=0
.ic v(xarray.xr6c15.qb)={vret} v(xarray.xr6c15.q)=0
.ic v(xarray.xr7c0.qb)={vret} v(xarray.xr7c0.q)=0
.ic v(xarray.xr7c1.q)={vret} v(xarray.xr7c1.qb)=0
.ic v(xarray.xr7c2.qb)={vret} v(xarray.xr7c2.q)=0
.ic v(xarray.xr7c3.q)={vret} v(xarray.xr7c3.qb)=0
.ic v(xarray.xr7c4.qb)={vret} v(xarray.xr7c4.q)=0
.ic v(xarray.xr7c5.q)={vret} v(xarray.xr7c5.qb)=0
.ic v(xarray.xr7c6.qb)={vret} v(xarray.xr7c6.q)=0
.ic v(xarray.xr7c7.q)={vret} v(xarray.xr7c7.qb)=0
.ic v(xarray.xr7c8.qb)={vret} v(xarray.xr7c8.q)=0
.ic v(xarray.xr7c9.q)={vret} v(xarray.xr7c9.qb)=0
.ic v(xarray.xr7c10.qb)={vret} v(xarray.xr7c10.q)=0
.ic v(xarray.xr7c11.q)={vret} v(xarray.xr7c11.qb)=0
.ic v(xarray.xr7c12.qb)={vret} v(xarray.xr7c12.q)=0
.ic v(xarray.xr7c13.q)={vret} v(xarray.xr7c13.qb)=0
.ic v(xarray.xr7c14.qb)={vret} v(xarray.xr7c14.q)=0
.ic v(xarray.xr7c15.q)={vret} v(xarray.xr7c15.qb)=0
.ic v(xarray.xr8c0.q)={vret} v(xarray.xr8c0.qb)=0
.ic v(xarray.xr8c1.qb)={vret} v(xarray.xr8c1.q)=0
.ic v(xarray.xr8c2.q)={vret} v(xarray.xr8c2.qb)=0
.ic v(xarray.xr8c3.qb)={vret} v(xarray.xr8c3.q)=0
.ic v(xarray.xr8c4.q)={vret} v(xarray.xr8c4.qb)=0
.ic v(xarray.xr8c5.qb)={vret} v(xarray.xr8c5.q)=0
.ic v(xarray.xr8c6.q)={vret} v(xarray.xr8c6.qb)=0
.ic v(xarray.xr8c7.qb)={vret} v(xarray.xr8c7.q)=0
.ic v(xarray.xr8c8.q)={vret} v(xarray.xr8c8.qb)=0
.ic v(xarray.xr8c9.qb)={vret} v(xarray.xr8c9.q)=0
.ic v(xarray.xr8c10.q)={vret} v(xarray.xr8c10.qb)=0
.ic v(xarray.xr8c11.qb)={vret} v(xarray.xr8c11.q)=0
.ic v(xarray.xr8c12.q)={vret} v(xarray.xr8c12.qb)=0
.ic v(xarray.xr8c13.qb)={vret} v(xarray.xr8c13.q)=0
.ic v(xarray.xr8c14.q)={vret} v(xarray.xr8c14.qb)=0
.ic v(xarray.xr8c15.qb)={vret} v(xarray.xr8c15.q)=0
.ic v(xarray.xr9c0.qb)={vret} v(xarray.xr9c0.q)=0
.ic v(xarray.xr9c1.q)={vret} v(xarray.xr9c1.qb)=0
.ic v(xarray.xr9c2.qb)={vret} v(xarray.xr9c2.q)=0
.ic v(xarray.xr9c3.q)={vret} v(xarray.xr9c3.qb)=0
.ic v(xarray.xr9c4.qb)={vret} v(xarray.xr9c4.q)=0
.ic v(xarray.xr9c5.q)={vret} v(xarray.xr9c5.qb)=0
.ic v(xarray.xr9c6.qb)={vret} v(xarray.xr9c6.q)=0
.ic v(xarray.xr9c7.q)={vret} v(xarray.xr9c7.qb)=0
.ic v(xarray.xr9c8.qb)={vret} v(xarray.xr9c8.q)=0
.ic v(xarray.xr9c9.q)={vret} v(xarray.xr9c9.qb)=0
.ic v(xarray.xr9c10.qb)={vret} v(xarray.xr9c10.q)=0
.ic v(xarray.xr9c11.q)={vret} v(xarray.xr9c11.qb)=0
.ic v(xarray.xr9c12.qb)={vret} v(xarray.xr9c12.q)=0
.ic v(xarray.xr9c13.q)={vret} v(xarray.xr9c13.qb)=0
.ic v(xarray.xr9c14.qb)={vret} v(xarray.xr9c14.q)=0
.ic v(xarray.xr9c15.q)={vret} v(xarray.xr9c15.qb)=0
.ic v(xarray.xr10c0.q)={vret} v(xarray.xr10c0.qb)=0
.ic v(xarray.xr10c1.qb)={vret} v(xarray.xr10c1.q)=0
.ic v(xarray.xr10c2.q)={vret} v(xarray.xr10c2.qb)=0
.ic v(xarray.xr10c3.qb)={vret} v(xarray.xr10c3.q)=0
.ic v(xarray.xr10c4.q)={vret} v(xarray.xr10c4.qb)=0
.ic v(xarray.xr10c5.qb)={vret} v(xarray.xr10c5.q)=0
.ic v(xarray.xr10c6.q)={vret} v(xarray.xr10c6.qb)=0
.ic v(xarray.xr10c7.qb)={vret} v(xarray.xr10c7.q)=0
.ic v(xarray.xr10c8.q)={vret} v(xarray.xr10c8.qb)=0
.ic v(xarray.xr10c9.qb)={vret} v(xarray.xr10c9.q)=0
.ic v(xarray.xr10c10.q)={vret} v(xarray.xr10c10.qb)=0
.ic v(xarray.xr10c11.qb)={vret} v(xarray.xr10c11.q)=0
.ic v(xarray.xr10c12.q)={vret} v(xarray.xr10c12.qb)=0
.ic v(xarray.xr10c13.qb)={vret} v(xarray.xr10c13.q)=0
.ic v(xarray.xr10c14.q)={vret} v(xarray.xr10c14.qb)=0
.ic v(xarray.xr10c15.qb)={vret} v(xarray.xr10c15.q)=0
.ic v(xarray.xr11c0.qb)={vret} v(xarray.xr11c0.q)=0
.ic v(xarray.xr11c1.q)={vret} v(xarray.xr11c1.qb)=0
.ic v(xarray.xr11c2.qb)={vret} v(xarray.xr11c2.q)=0
.ic v(xarray.xr11c3.q)={vret} v(xarray.xr11c3.qb)=0
.ic v(xarray.xr11c4.qb)={vret} v(xarray.xr11c4.q)=0
.ic v(xarray.xr11c5.q)={vret} v(xarray.xr11c5.qb)=0
.ic v(xarray.xr11c6.qb)={vret} v(xarray.xr11c6.q)=0
.ic v(xarray.xr11c7.q)={vret} v(xarray.xr11c7.qb)=0
.ic v(xarray.xr11c8.qb)={vret} v(xarray.xr11c8.q)=0
.ic v(xarray.xr11c9.q)={vret} v(xarray.xr11c9.qb)=0
.ic v(xarray.xr11c10.qb)={vret} v(xarray.xr11c10.q)=0
.ic v(xarray.xr11c11.q)={vret} v(xarray.xr11c11.qb)=0
.ic v(xarray.xr11c12.qb)={vret} v(xarray.xr11c12.q)=0
.ic v(xarray.xr11c13.q)={vret} v(xarray.xr11c13.qb)=0
.ic v(xarray.xr11c14.qb)={vret} v(xarray.xr11c14.q)=0
.ic v(xarray.xr11c15.q)={vret} v(xarray.xr11c15.qb)=0
.ic v(xarray.xr12c0.q)={vret} v(xarray.xr12c0.qb)=0
.ic v(xarray.xr12c1.qb)={vret} v(xarray.xr12c1.q)=0
.ic v(xarray.xr12c2.q)={vret} v(xarray.xr12c2.qb)=0
.ic v(xarray.xr12c3.qb)={vret} v(xarray.xr12c3.q)=0
.ic v(xarray.xr12c4.q)={vret} v(xarray.xr12c4.qb)=0
.ic v(xarray.xr12c5.qb)={vret} v(xarray.xr12c5.q)=0
.ic v(xarray.xr12c6.q)={vret} v(xarray.xr12c6.qb)=0
.ic v(xarray.xr12c7.qb)={vret} v(xarray.xr12c7.q)=0
.ic v(xarray.xr12c8.q)={vret} v(xarray.xr12c8.qb)=0
.ic v(xarray.xr12c9.qb)={vret} v(xarray.xr12c9.q)=0
.ic v(xarray.xr12c10.q)={vret} v(xarray.xr12c10.qb)=0
.ic v(xarray.xr12c11.qb)={vret} v(xarray.xr12c11.q)=0
.ic v(xarray.xr12c12.q)={vret} v(xarray.xr12c12.qb)=0
.ic v(xarray.xr12c13.qb)={vret} v(xarray.xr12c13.q)=0
.ic v(xarray.xr12c14.q)={vret} v(xarray.xr12c14.qb)=0
.ic v(xarray.xr12c15.qb)={vret} v(xarray.xr12c15.q)=0
.ic v(xarray.xr13c0.qb)={vret} v(xarray.xr13c0.q)=0
.ic v(xarray.xr13c1.q)={vret} v(xarray.xr13c1.qb)=0
.ic v(xarray.xr13c2.qb)={vret} v(xarray.xr13c2.q)=0
.ic v(xarray.xr13c3.q)={vret} v(xarray.xr13c3.qb)=0
.ic v(xarray.xr13c4.qb)={vret} v(xarray.xr13c4.q)=0
.ic v(xarray.xr13c5.q)={vret} v(xarray.xr13c5.qb)=0
.ic v(xarray.xr13c6.qb)={vret} v(xarray.xr13c6.q)=0
.ic v(xarray.xr13c7.q)={vret} v(xarray.xr13c7.qb)=0
.ic v(xarray.xr13c8.qb)={vret} v(xarray.xr13c8.q)=0
.ic v(xarray.xr13c9.q)={vret} v(xarray.xr13c9.qb)=0
.ic v(xarray.xr13c10.qb)={vret} v(xarray.xr13c10.q)=0
.ic v(xarray.xr13c11.q)={vret} v(xarray.xr13c11.qb)=0
.ic v(xarray.xr13c12.qb)={vret} v(xarray.xr13c12.q)=0
.ic v(xarray.xr13c13.q)={vret} v(xarray.xr13c13.qb)=0
.ic v(xarray.xr13c14.qb)={vret} v(xarray.xr13c14.q)=0
.ic v(xarray.xr13c15.q)={vret} v(xarray.xr13c15.qb)=0
.ic v(xarray.xr14c0.q)={vret} v(xarray.xr14c0.qb)=0
.ic v(xarray.xr14c1.qb)={vret} v(xarray.xr14c1.q)=0
.ic v(xarray.xr14c2.q)={vret} v(xarray.xr14c2.qb)=0
.ic v(xarray.xr14c3.qb)={vret} v(xarray.xr14c3.q)=0
.ic v(xarray.xr14c4.q)={vret} v(xarray.xr14c4.qb)=0
.ic v(xarray.xr14c5.qb)={vret} v(xarray.xr14c5.q)=0
.ic v(xarray.xr14c6.q)={vret} v(xarray.xr14c6.qb)=0
.ic v(xarray.xr14c7.qb)={vret} v(xarray.xr14c7.q)=0
.ic v(xarray.xr14c8.q)={vret} v(xarray.xr14c8.qb)=0
.ic v(xarray.xr14c9.qb)={vret} v(xarray.xr14c9.q)=0
.ic v(xarray.xr14c10.q)={vret} v(xarray.xr14c10.qb)=0
.ic v(xarray.xr14c11.qb)={vret} v(xarray.xr14c11.q)=0
.ic v(xarray.xr14c12.q)={vret} v(xarray.xr14c12.qb)=0
.ic v(xarray.xr14c13.qb)={vret} v(xarray.xr14c13.q)=0
.ic v(xarray.xr14c14.q)={vret} v(xarray.xr14c14.qb)=0
.ic v(xarray.xr14c15.qb)={vret} v(xarray.xr14c15.q)=0
.ic v(xarray.xr15c0.qb)={vret} v(xarray.xr15c0.q)=0
.ic v(xarray.xr15c1.q)={vret} v(xarray.xr15c1.qb)=0
.ic v(xarray.xr15c2.qb)={vret} v(xarray.xr15c2.q)=0
.ic v(xarray.xr15c3.q)={vret} v(xarray.xr15c3.qb)=0
.ic v(xarray.xr15c4.qb)={vret} v(xarray.xr15c4.q)=0
.ic v(xarray.xr15c5.q)={vret} v(xarray.xr15c5.qb)=0
.ic v(xarray.xr15c6.qb)={vret} v(xarray.xr15c6.q)=0
.ic v(xarray.xr15c7.q)={vret} v(xarray.xr15c7.qb)=0
.ic v(xarray.xr15c8.qb)={vret} v(xarray.xr15c8.q)=0
.ic v(xarray.xr15c9.q)={vret} v(xarray.xr15c9.qb)=0
.ic v(xarray.xr15c10.qb)={vret} v(xarray.xr15c10.q)=0
.ic v(xarray.xr15c11.q)={vret} v(xarray.xr15c11.qb)=0
.ic v(xarray.xr15c12.qb)={vret} v(xarray.xr15c12.q)=0
.ic v(xarray.xr15c13.q)={vret} v(xarray.xr15c13.qb)=0
.ic v(xarray.xr15c14.qb)={vret} v(xarray.xr15c14.q)=0
.ic v(xarray.xr15c15.q)={vret} v(xarray.xr15c15.qb)=0

.control
set num_threads=1
save vvret#branch v(xarray.xr0c0.q) v(xarray.xr0c1.q) v(xarray.xr15c15.q) v(xarray.xr15c14.q)
tran 0.5n 30n
let failures = 0

* check that the checkerboard held
let last = length(v(xarray.xr0c0.q)) - 1
let rail = v(xarray.xr0c0.q)[0]
if v(xarray.xr0c0.q)[last] < 0.9 * rail or v(xarray.xr15c15.q)[last] < 0.9 * rail
  echo error: a cell storing one lost its state
  let failures = failures + 1
end
if v(xarray.xr0c1.q)[last] > 0.1 * rail or v(xarray.xr15c14.q)[last] > 0.1 * rail
  echo error: a cell storing zero lost its state
  let failures = failures + 1
end

* average the rail current once the state has settled, sentinel first
let i_rail = 1
meas tran i_rail avg vvret#branch from=10n to=30n
if i_rail > 0
  echo error: no current drawn from VRET
  let failures = failures + 1
end
let i_array_nA = -1e9 * i_rail

if failures = 0
  echo i_array_nA = $&i_array_nA
  shell python3 -c "import os; s = open('/proc/$$/stat').read().split(); print(chr(10) + 'cpu_s', chr(61), (int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'))"
  echo figure source: schematic
  echo SIBRA_RUN_COMPLETE
end
.endc

.end
