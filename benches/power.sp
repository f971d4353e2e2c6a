SIBRA power bench
* typed out by scripts/type_benches.py; edit that script, not this deck

* vdd and vret come from the corner that runs this deck
.include ../build/ctrl/sibra_ctrl.spice
.include ../build/cells/sibra_inv.spice
.include ../build/cells/sibra_nand2.spice
.include ../build/cells/sibra_wldrv.spice
.include ../build/cells/sibra_wlen.spice
.include ../build/cells/sibra_precharge.spice
.include ../build/cells/sibra_wdrv_mux.spice
.include ../build/cells/sibra_sa.spice
.include ../build/cells/sibra_sadly.spice
.include ../build/cells/sibra_header.spice
.include ../build/cells/sibra_bitcell.spice
.include ../spice/sibra_rowdec.sp
.include ../spice/sibra_colio.sp
.include ../spice/sibra_array.sp
.include ../spice/sibra_macro.sp

* supplies
vdd VDD 0 {vdd}
vret VRET 0 {vret}
vss VSS 0 0

* macro with its output loads
xdut CLK RST_N CS WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VRET VSS sibra_macro
cq0 Q0 VSS 10f
cq1 Q1 VSS 10f
cq2 Q2 VSS 10f
cq3 Q3 VSS 10f
cq4 Q4 VSS 10f
cq5 Q5 VSS 10f
cq6 Q6 VSS 10f
cq7 Q7 VSS 10f
cready READY VSS 10f

* clock and inputs through their source resistance
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
rclk clk_src CLK 100
vrst_n rst_n_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst_n rst_n_src RST_N 100
vcs cs_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 210.2n {vdd} 210.3n 0)
rcs cs_src CS 100
vwe we_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 50.2n {vdd} 50.3n 0 70.2n 0 70.3n {vdd} 90.2n {vdd} 90.3n 0 110.2n 0 110.3n {vdd} 130.2n {vdd} 130.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0)
rwe we_src WE 100
va0 a0_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 130.2n {vdd} 130.3n 0 170.2n 0 170.3n {vdd} 210.2n {vdd} 210.3n 0)
ra0 a0_src A0 100
va1 a1_src 0 pwl(0 0 70.2n 0 70.3n {vdd} 90.2n {vdd} 90.3n 0 110.2n 0 110.3n {vdd} 130.2n {vdd} 130.3n 0)
ra1 a1_src A1 100
va2 a2_src 0 pwl(0 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0)
ra2 a2_src A2 100
va3 a3_src 0 pwl(0 0)
ra3 a3_src A3 100
va4 a4_src 0 pwl(0 0)
ra4 a4_src A4 100
vd0 d0_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 110.2n 0 110.3n {vdd} 130.2n {vdd} 130.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0)
rd0 d0_src D0 100
vd1 d1_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 70.2n 0 70.3n {vdd} 90.2n {vdd} 90.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0)
rd1 d1_src D1 100
vd2 d2_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 110.2n 0 110.3n {vdd} 130.2n {vdd} 130.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0)
rd2 d2_src D2 100
vd3 d3_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 70.2n 0 70.3n {vdd} 90.2n {vdd} 90.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0)
rd3 d3_src D3 100
vd4 d4_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 110.2n 0 110.3n {vdd} 130.2n {vdd} 130.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0)
rd4 d4_src D4 100
vd5 d5_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 70.2n 0 70.3n {vdd} 90.2n {vdd} 90.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0)
rd5 d5_src D5 100
vd6 d6_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 110.2n 0 110.3n {vdd} 130.2n {vdd} 130.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0)
rd6 d6_src D6 100
vd7 d7_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 70.2n 0 70.3n {vdd} 90.2n {vdd} 90.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0)
rd7 d7_src D7 100
vsleep sleep_src 0 pwl(0 0)
rsleep sleep_src SLEEP 100

* initial conditions of the active state
.ic v(xdut.VDDA)={vdd} v(xdut.xheader.gv)=0 v(xdut.xheader.gr)={vdd}

* checkerboard preloaded
.ic v(xdut.xarray.xr0c0.q)=0 v(xdut.xarray.xr0c0.qb)={vdd}
.ic v(xdut.xarray.xr0c1.q)={vdd} v(xdut.xarray.xr0c1.qb)=0
.ic v(xdut.xarray.xr0c2.q)=0 v(xdut.xarray.xr0c2.qb)={vdd}
.ic v(xdut.xarray.xr0c3.q)={vdd} v(xdut.xarray.xr0c3.qb)=0
.ic v(xdut.xarray.xr0c4.q)=0 v(xdut.xarray.xr0c4.qb)={vdd}
.ic v(xdut.xarray.xr0c5.q)={vdd} v(xdut.xarray.xr0c5.qb)=0
.ic v(xdut.xarray.xr0c6.q)=0 v(xdut.xarray.xr0c6.qb)={vdd}
.ic v(xdut.xarray.xr0c7.q)={vdd} v(xdut.xarray.xr0c7.qb)=0
.ic v(xdut.xarray.xr0c8.q)=0 v(xdut.xarray.xr0c8.qb)={vdd}
.ic v(xdut.xarray.xr0c9.q)={vdd} v(xdut.xarray.xr0c9.qb)=0
.ic v(xdut.xarray.xr0c10.q)=0 v(xdut.xarray.xr0c10.qb)={vdd}
.ic v(xdut.xarray.xr0c11.q)={vdd} v(xdut.xarray.xr0c11.qb)=0
.ic v(xdut.xarray.xr0c12.q)=0 v(xdut.xarray.xr0c12.qb)={vdd}
.ic v(xdut.xarray.xr0c13.q)={vdd} v(xdut.xarray.xr0c13.qb)=0
.ic v(xdut.xarray.xr0c14.q)=0 v(xdut.xarray.xr0c14.qb)={vdd}
.ic v(xdut.xarray.xr0c15.q)={vdd} v(xdut.xarray.xr0c15.qb)=0
.ic v(xdut.xarray.xr1c0.q)={vdd} v(xdut.xarray.xr1c0.qb)=0
.ic v(xdut.xarray.xr1c1.q)=0 v(xdut.xarray.xr1c1.qb)={vdd}
.ic v(xdut.xarray.xr1c2.q)={vdd} v(xdut.xarray.xr1c2.qb)=0
.ic v(xdut.xarray.xr1c3.q)=0 v(xdut.xarray.xr1c3.qb)={vdd}
.ic v(xdut.xarray.xr1c4.q)={vdd} v(xdut.xarray.xr1c4.qb)=0
.ic v(xdut.xarray.xr1c5.q)=0 v(xdut.xarray.xr1c5.qb)={vdd}
.ic v(xdut.xarray.xr1c6.q)={vdd} v(xdut.xarray.xr1c6.qb)=0
.ic v(xdut.xarray.xr1c7.q)=0 v(xdut.xarray.xr1c7.qb)={vdd}
.ic v(xdut.xarray.xr1c8.q)={vdd} v(xdut.xarray.xr1c8.qb)=0
.ic v(xdut.xarray.xr1c9.q)=0 v(xdut.xarray.xr1c9.qb)={vdd}
.ic v(xdut.xarray.xr1c10.q)={vdd} v(xdut.xarray.xr1c10.qb)=0
.ic v(xdut.xarray.xr1c11.q)=0 v(xdut.xarray.xr1c11.qb)={vdd}
.ic v(xdut.xarray.xr1c12.q)={vdd} v(xdut.xarray.xr1c12.qb)=0
.ic v(xdut.xarray.xr1c13.q)=0 v(xdut.xarray.xr1c13.qb)={vdd}
.ic v(xdut.xarray.xr1c14.q)={vdd} v(xdut.xarray.xr1c14.qb)=0
.ic v(xdut.xarray.xr1c15.q)=0 v(xdut.xarray.xr1c15.qb)={vdd}
.ic v(xdut.xarray.xr2c0.q)=0 v(xdut.xarray.xr2c0.qb)={vdd}
.ic v(xdut.xarray.xr2c1.q)={vdd} v(xdut.xarray.xr2c1.qb)=0
.ic v(xdut.xarray.xr2c2.q)=0 v(xdut.xarray.xr2c2.qb)={vdd}
.ic v(xdut.xarray.xr2c3.q)={vdd} v(xdut.xarray.xr2c3.qb)=0
.ic v(xdut.xarray.xr2c4.q)=0 v(xdut.xarray.xr2c4.qb)={vdd}
.ic v(xdut.xarray.xr2c5.q)={vdd} v(xdut.xarray.xr2c5.qb)=0
.ic v(xdut.xarray.xr2c6.q)=0 v(xdut.xarray.xr2c6.qb)={vdd}
.ic v(xdut.xarray.xr2c7.q)={vdd} v(xdut.xarray.xr2c7.qb)=0
.ic v(xdut.xarray.xr2c8.q)=0 v(xdut.xarray.xr2c8.qb)={vdd}
.ic v(xdut.xarray.xr2c9.q)={vdd} v(xdut.xarray.xr2c9.qb)=0
.ic v(xdut.xarray.xr2c10.q)=0 v(xdut.xarray.xr2c10.qb)={vdd}
.ic v(xdut.xarray.xr2c11.q)={vdd} v(xdut.xarray.xr2c11.qb)=0
.ic v(xdut.xarray.xr2c12.q)=0 v(xdut.xarray.xr2c12.qb)={vdd}
.ic v(xdut.xarray.xr2c13.q)={vdd} v(xdut.xarray.xr2c13.qb)=0
.ic v(xdut.xarray.xr2c14.q)=0 v(xdut.xarray.xr2c14.qb)={vdd}
.ic v(xdut.xarray.xr2c15.q)={vdd} v(xdut.xarray.xr2c15.qb)=0
.ic v(xdut.xarray.xr3c0.q)={vdd} v(xdut.xarray.xr3c0.qb)=0
.ic v(xdut.xarray.xr3c1.q)=0 v(xdut.xarray.xr3c1.qb)={vdd}
.ic v(xdut.xarray.xr3c2.q)={vdd} v(xdut.xarray.xr3c2.qb)=0
.ic v(xdut.xarray.xr3c3.q)=0 v(xdut.xarray.xr3c3.qb)={vdd}
.ic v(xdut.xarray.xr3c4.q)={vdd} v(xdut.xarray.xr3c4.qb)=0
.ic v(xdut.xarray.xr3c5.q)=0 v(xdut.xarray.xr3c5.qb)={vdd}
.ic v(xdut.xarray.xr3c6.q)={vdd} v(xdut.xarray.xr3c6.qb)=0
.ic v(xdut.xarray.xr3c7.q)=0 v(xdut.xarray.xr3c7.qb)={vdd}
.ic v(xdut.xarray.xr3c8.q)={vdd} v(xdut.xarray.xr3c8.qb)=0
.ic v(xdut.xarray.xr3c9.q)=0 v(xdut.xarray.xr3c9.qb)={vdd}
.ic v(xdut.xarray.xr3c10.q)={vdd} v(xdut.xarray.xr3c10.qb)=0
.ic v(xdut.xarray.xr3c11.q)=0 v(xdut.xarray.xr3c11.qb)={vdd}
.ic v(xdut.xarray.xr3c12.q)={vdd} v(xdut.xarray.xr3c12.qb)=0
.ic v(xdut.xarray.xr3c13.q)=0 v(xdut.xarray.xr3c13.qb)={vdd}
.ic v(xdut.xarray.xr3c14.q)={vdd} v(xdut.xarray.xr3c14.qb)=0
.ic v(xdut.xarray.xr3c15.q)=0 v(xdut.xarray.xr3c15.qb)={vdd}
.ic v(xdut.xarray.xr4c0.q)=0 v(xdut.xarray.xr4c0.qb)={vdd}
.ic v(xdut.xarray.xr4c1.q)={vdd} v(xdut.xarray.xr4c1.qb)=0
.ic v(xdut.xarray.xr4c2.q)=0 v(xdut.xarray.xr4c2.qb)={vdd}
.ic v(xdut.xarray.xr4c3.q)={vdd} v(xdut.xarray.xr4c3.qb)=0
.ic v(xdut.xarray.xr4c4.q)=0 v(xdut.xarray.xr4c4.qb)={vdd}
.ic v(xdut.xarray.xr4c5.q)={vdd} v(xdut.xarray.xr4c5.qb)=0
.ic v(xdut.xarray.xr4c6.q)=0 v(xdut.xarray.xr4c6.qb)={vdd}
.ic v(xdut.xarray.xr4c7.q)={vdd} v(xdut.xarray.xr4c7.qb)=0
.ic v(xdut.xarray.xr4c8.q)=0 v(xdut.xarray.xr4c8.qb)={vdd}
.ic v(xdut.xarray.xr4c9.q)={vdd} v(xdut.xarray.xr4c9.qb)=0
.ic v(xdut.xarray.xr4c10.q)=0 v(xdut.xarray.xr4c10.qb)={vdd}
.ic v(xdut.xarray.xr4c11.q)={vdd} v(xdut.xarray.xr4c11.qb)=0
.ic v(xdut.xarray.xr4c12.q)=0 v(xdut.xarray.xr4c12.qb)={vdd}
.ic v(xdut.xarray.xr4c13.q)={vdd} v(xdut.xarray.xr4c13.qb)=0
.ic v(xdut.xarray.xr4c14.q)=0 v(xdut.xarray.xr4c14.qb)={vdd}
.ic v(xdut.xarray.xr4c15.q)={vdd} v(xdut.xarray.xr4c15.qb)=0
.ic v(xdut.xarray.xr5c0.q)={vdd} v(xdut.xarray.xr5c0.qb)=0
.ic v(xdut.xarray.xr5c1.q)=0 v(xdut.xarray.xr5c1.qb)={vdd}
.ic v(xdut.xarray.xr5c2.q)={vdd} v(xdut.xarray.xr5c2.qb)=0
.ic v(xdut.xarray.xr5c3.q)=0 v(xdut.xarray.xr5c3.qb)={vdd}
.ic v(xdut.xarray.xr5c4.q)={vdd} v(xdut.xarray.xr5c4.qb)=0
.ic v(xdut.xarray.xr5c5.q)=0 v(xdut.xarray.xr5c5.qb)={vdd}
.ic v(xdut.xarray.xr5c6.q)={vdd} v(xdut.xarray.xr5c6.qb)=0
.ic v(xdut.xarray.xr5c7.q)=0 v(xdut.xarray.xr5c7.qb)={vdd}
.ic v(xdut.xarray.xr5c8.q)={vdd} v(xdut.xarray.xr5c8.qb)=0
.ic v(xdut.xarray.xr5c9.q)=0 v(xdut.xarray.xr5c9.qb)={vdd}
.ic v(xdut.xarray.xr5c10.q)={vdd} v(xdut.xarray.xr5c10.qb)=0
.ic v(xdut.xarray.xr5c11.q)=0 v(xdut.xarray.xr5c11.qb)={vdd}
.ic v(xdut.xarray.xr5c12.q)={vdd} v(xdut.xarray.xr5c12.qb)=0
.ic v(xdut.xarray.xr5c13.q)=0 v(xdut.xarray.xr5c13.qb)={vdd}
.ic v(xdut.xarray.xr5c14.q)={vdd} v(xdut.xarray.xr5c14.qb)=0
.ic v(xdut.xarray.xr5c15.q)=0 v(xdut.xarray.xr5c15.qb)={vdd}
.ic v(xdut.xarray.xr6c0.q)=0 v(xdut.xarray.xr6c0.qb)={vdd}
.ic v(xdut.xarray.xr6c1.q)={vdd} v(xdut.xarray.xr6c1.qb)=0
.ic v(xdut.xarray.xr6c2.q)=0 v(xdut.xarray.xr6c2.qb)={vdd}
.ic v(xdut.xarray.xr6c3.q)={vdd} v(xdut.xarray.xr6c3.qb)=0
.ic v(xdut.xarray.xr6c4.q)=0 v(xdut.xarray.xr6c4.qb)={vdd}
.ic v(xdut.xarray.xr6c5.q)={vdd} v(xdut.xarray.xr6c5.qb)=0
.ic v(xdut.xarray.xr6c6.q)=0 v(xdut.xarray.xr6c6.qb)={vdd}
.ic v(xdut.xarray.xr6c7.q)={vdd} v(xdut.xarray.xr6c7.qb)=0
.ic v(xdut.xarray.xr6c8.q)=0 v(xdut.xarray.xr6c8.qb)={vdd}
.ic v(xdut.xarray.xr6c9.q)={vdd} v(xdut.xarray.xr6c9.qb)=0
.ic v(xdut.xarray.xr6c10.q)=0 v(xdut.xarray.xr6c10.qb)={vdd}
.ic v(xdut.xarray.xr6c11.q)={vdd} v(xdut.xarray.xr6c11.qb)=0
.ic v(xdut.xarray.xr6c12.q)=0 v(xdut.xarray.xr6c12.qb)={vdd}
.ic v(xdut.xarray.xr6c13.q)={vdd} v(xdut.xarray.xr6c13.qb)=0
.ic v(xdut.xarray.xr6c14.q)=0 v(xdut.xarray.xr6c14.qb)={vdd}
.ic v(xdut.xarray.xr6c15.q)={vdd} v(xdut.xarray.xr6c15.qb)=0
.ic v(xdut.xarray.xr7c0.q)={vdd} v(xdut.xarray.xr7c0.qb)=0
.ic v(xdut.xarray.xr7c1.q)=0 v(xdut.xarray.xr7c1.qb)={vdd}
.ic v(xdut.xarray.xr7c2.q)={vdd} v(xdut.xarray.xr7c2.qb)=0
.ic v(xdut.xarray.xr7c3.q)=0 v(xdut.xarray.xr7c3.qb)={vdd}
.ic v(xdut.xarray.xr7c4.q)={vdd} v(xdut.xarray.xr7c4.qb)=0
.ic v(xdut.xarray.xr7c5.q)=0 v(xdut.xarray.xr7c5.qb)={vdd}
.ic v(xdut.xarray.xr7c6.q)={vdd} v(xdut.xarray.xr7c6.qb)=0
.ic v(xdut.xarray.xr7c7.q)=0 v(xdut.xarray.xr7c7.qb)={vdd}
.ic v(xdut.xarray.xr7c8.q)={vdd} v(xdut.xarray.xr7c8.qb)=0
.ic v(xdut.xarray.xr7c9.q)=0 v(xdut.xarray.xr7c9.qb)={vdd}
.ic v(xdut.xarray.xr7c10.q)={vdd} v(xdut.xarray.xr7c10.qb)=0
.ic v(xdut.xarray.xr7c11.q)=0 v(xdut.xarray.xr7c11.qb)={vdd}
.ic v(xdut.xarray.xr7c12.q)={vdd} v(xdut.xarray.xr7c12.qb)=0
.ic v(xdut.xarray.xr7c13.q)=0 v(xdut.xarray.xr7c13.qb)={vdd}
.ic v(xdut.xarray.xr7c14.q)={vdd} v(xdut.xarray.xr7c14.qb)=0
.ic v(xdut.xarray.xr7c15.q)=0 v(xdut.xarray.xr7c15.qb)={vdd}
.ic v(xdut.xarray.xr8c0.q)=0 v(xdut.xarray.xr8c0.qb)={vdd}
.ic v(xdut.xarray.xr8c1.q)={vdd} v(xdut.xarray.xr8c1.qb)=0
.ic v(xdut.xarray.xr8c2.q)=0 v(xdut.xarray.xr8c2.qb)={vdd}
.ic v(xdut.xarray.xr8c3.q)={vdd} v(xdut.xarray.xr8c3.qb)=0
.ic v(xdut.xarray.xr8c4.q)=0 v(xdut.xarray.xr8c4.qb)={vdd}
.ic v(xdut.xarray.xr8c5.q)={vdd} v(xdut.xarray.xr8c5.qb)=0
.ic v(xdut.xarray.xr8c6.q)=0 v(xdut.xarray.xr8c6.qb)={vdd}
.ic v(xdut.xarray.xr8c7.q)={vdd} v(xdut.xarray.xr8c7.qb)=0
.ic v(xdut.xarray.xr8c8.q)=0 v(xdut.xarray.xr8c8.qb)={vdd}
.ic v(xdut.xarray.xr8c9.q)={vdd} v(xdut.xarray.xr8c9.qb)=0
.ic v(xdut.xarray.xr8c10.q)=0 v(xdut.xarray.xr8c10.qb)={vdd}
.ic v(xdut.xarray.xr8c11.q)={vdd} v(xdut.xarray.xr8c11.qb)=0
.ic v(xdut.xarray.xr8c12.q)=0 v(xdut.xarray.xr8c12.qb)={vdd}
.ic v(xdut.xarray.xr8c13.q)={vdd} v(xdut.xarray.xr8c13.qb)=0
.ic v(xdut.xarray.xr8c14.q)=0 v(xdut.xarray.xr8c14.qb)={vdd}
.ic v(xdut.xarray.xr8c15.q)={vdd} v(xdut.xarray.xr8c15.qb)=0
.ic v(xdut.xarray.xr9c0.q)={vdd} v(xdut.xarray.xr9c0.qb)=0
.ic v(xdut.xarray.xr9c1.q)=0 v(xdut.xarray.xr9c1.qb)={vdd}
.ic v(xdut.xarray.xr9c2.q)={vdd} v(xdut.xarray.xr9c2.qb)=0
.ic v(xdut.xarray.xr9c3.q)=0 v(xdut.xarray.xr9c3.qb)={vdd}
.ic v(xdut.xarray.xr9c4.q)={vdd} v(xdut.xarray.xr9c4.qb)=0
.ic v(xdut.xarray.xr9c5.q)=0 v(xdut.xarray.xr9c5.qb)={vdd}
.ic v(xdut.xarray.xr9c6.q)={vdd} v(xdut.xarray.xr9c6.qb)=0
.ic v(xdut.xarray.xr9c7.q)=0 v(xdut.xarray.xr9c7.qb)={vdd}
.ic v(xdut.xarray.xr9c8.q)={vdd} v(xdut.xarray.xr9c8.qb)=0
.ic v(xdut.xarray.xr9c9.q)=0 v(xdut.xarray.xr9c9.qb)={vdd}
.ic v(xdut.xarray.xr9c10.q)={vdd} v(xdut.xarray.xr9c10.qb)=0
.ic v(xdut.xarray.xr9c11.q)=0 v(xdut.xarray.xr9c11.qb)={vdd}
.ic v(xdut.xarray.xr9c12.q)={vdd} v(xdut.xarray.xr9c12.qb)=0
.ic v(xdut.xarray.xr9c13.q)=0 v(xdut.xarray.xr9c13.qb)={vdd}
.ic v(xdut.xarray.xr9c14.q)={vdd} v(xdut.xarray.xr9c14.qb)=0
.ic v(xdut.xarray.xr9c15.q)=0 v(xdut.xarray.xr9c15.qb)={vdd}
.ic v(xdut.xarray.xr10c0.q)=0 v(xdut.xarray.xr10c0.qb)={vdd}
.ic v(xdut.xarray.xr10c1.q)={vdd} v(xdut.xarray.xr10c1.qb)=0
.ic v(xdut.xarray.xr10c2.q)=0 v(xdut.xarray.xr10c2.qb)={vdd}
.ic v(xdut.xarray.xr10c3.q)={vdd} v(xdut.xarray.xr10c3.qb)=0
.ic v(xdut.xarray.xr10c4.q)=0 v(xdut.xarray.xr10c4.qb)={vdd}
.ic v(xdut.xarray.xr10c5.q)={vdd} v(xdut.xarray.xr10c5.qb)=0
.ic v(xdut.xarray.xr10c6.q)=0 v(xdut.xarray.xr10c6.qb)={vdd}
.ic v(xdut.xarray.xr10c7.q)={vdd} v(xdut.xarray.xr10c7.qb)=0
.ic v(xdut.xarray.xr10c8.q)=0 v(xdut.xarray.xr10c8.qb)={vdd}
.ic v(xdut.xarray.xr10c9.q)={vdd} v(xdut.xarray.xr10c9.qb)=0
.ic v(xdut.xarray.xr10c10.q)=0 v(xdut.xarray.xr10c10.qb)={vdd}
.ic v(xdut.xarray.xr10c11.q)={vdd} v(xdut.xarray.xr10c11.qb)=0
.ic v(xdut.xarray.xr10c12.q)=0 v(xdut.xarray.xr10c12.qb)={vdd}
.ic v(xdut.xarray.xr10c13.q)={vdd} v(xdut.xarray.xr10c13.qb)=0
.ic v(xdut.xarray.xr10c14.q)=0 v(xdut.xarray.xr10c14.qb)={vdd}
.ic v(xdut.xarray.xr10c15.q)={vdd} v(xdut.xarray.xr10c15.qb)=0
.ic v(xdut.xarray.xr11c0.q)={vdd} v(xdut.xarray.xr11c0.qb)=0
.ic v(xdut.xarray.xr11c1.q)=0 v(xdut.xarray.xr11c1.qb)={vdd}
.ic v(xdut.xarray.xr11c2.q)={vdd} v(xdut.xarray.xr11c2.qb)=0
.ic v(xdut.xarray.xr11c3.q)=0 v(xdut.xarray.xr11c3.qb)={vdd}
.ic v(xdut.xarray.xr11c4.q)={vdd} v(xdut.xarray.xr11c4.qb)=0
.ic v(xdut.xarray.xr11c5.q)=0 v(xdut.xarray.xr11c5.qb)={vdd}
.ic v(xdut.xarray.xr11c6.q)={vdd} v(xdut.xarray.xr11c6.qb)=0
.ic v(xdut.xarray.xr11c7.q)=0 v(xdut.xarray.xr11c7.qb)={vdd}
.ic v(xdut.xarray.xr11c8.q)={vdd} v(xdut.xarray.xr11c8.qb)=0
.ic v(xdut.xarray.xr11c9.q)=0 v(xdut.xarray.xr11c9.qb)={vdd}
.ic v(xdut.xarray.xr11c10.q)={vdd} v(xdut.xarray.xr11c10.qb)=0
.ic v(xdut.xarray.xr11c11.q)=0 v(xdut.xarray.xr11c11.qb)={vdd}
.ic v(xdut.xarray.xr11c12.q)={vdd} v(xdut.xarray.xr11c12.qb)=0
.ic v(xdut.xarray.xr11c13.q)=0 v(xdut.xarray.xr11c13.qb)={vdd}
.ic v(xdut.xarray.xr11c14.q)={vdd} v(xdut.xarray.xr11c14.qb)=0
.ic v(xdut.xarray.xr11c15.q)=0 v(xdut.xarray.xr11c15.qb)={vdd}
.ic v(xdut.xarray.xr12c0.q)=0 v(xdut.xarray.xr12c0.qb)={vdd}
.ic v(xdut.xarray.xr12c1.q)={vdd} v(xdut.xarray.xr12c1.qb)=0
.ic v(xdut.xarray.xr12c2.q)=0 v(xdut.xarray.xr12c2.qb)={vdd}
.ic v(xdut.xarray.xr12c3.q)={vdd} v(xdut.xarray.xr12c3.qb)=0
.ic v(xdut.xarray.xr12c4.q)=0 v(xdut.xarray.xr12c4.qb)={vdd}
.ic v(xdut.xarray.xr12c5.q)={vdd} v(xdut.xarray.xr12c5.qb)=0
.ic v(xdut.xarray.xr12c6.q)=0 v(xdut.xarray.xr12c6.qb)={vdd}
.ic v(xdut.xarray.xr12c7.q)={vdd} v(xdut.xarray.xr12c7.qb)=0
.ic v(xdut.xarray.xr12c8.q)=0 v(xdut.xarray.xr12c8.qb)={vdd}
.ic v(xdut.xarray.xr12c9.q)={vdd} v(xdut.xarray.xr12c9.qb)=0
.ic v(xdut.xarray.xr12c10.q)=0 v(xdut.xarray.xr12c10.qb)={vdd}
.ic v(xdut.xarray.xr12c11.q)={vdd} v(xdut.xarray.xr12c11.qb)=0
.ic v(xdut.xarray.xr12c12.q)=0 v(xdut.xarray.xr12c12.qb)={vdd}
.ic v(xdut.xarray.xr12c13.q)={vdd} v(xdut.xarray.xr12c13.qb)=0
.ic v(xdut.xarray.xr12c14.q)=0 v(xdut.xarray.xr12c14.qb)={vdd}
.ic v(xdut.xarray.xr12c15.q)={vdd} v(xdut.xarray.xr12c15.qb)=0
.ic v(xdut.xarray.xr13c0.q)={vdd} v(xdut.xarray.xr13c0.qb)=0
.ic v(xdut.xarray.xr13c1.q)=0 v(xdut.xarray.xr13c1.qb)={vdd}
.ic v(xdut.xarray.xr13c2.q)={vdd} v(xdut.xarray.xr13c2.qb)=0
.ic v(xdut.xarray.xr13c3.q)=0 v(xdut.xarray.xr13c3.qb)={vdd}
.ic v(xdut.xarray.xr13c4.q)={vdd} v(xdut.xarray.xr13c4.qb)=0
.ic v(xdut.xarray.xr13c5.q)=0 v(xdut.xarray.xr13c5.qb)={vdd}
.ic v(xdut.xarray.xr13c6.q)={vdd} v(xdut.xarray.xr13c6.qb)=0
.ic v(xdut.xarray.xr13c7.q)=0 v(xdut.xarray.xr13c7.qb)={vdd}
.ic v(xdut.xarray.xr13c8.q)={vdd} v(xdut.xarray.xr13c8.qb)=0
.ic v(xdut.xarray.xr13c9.q)=0 v(xdut.xarray.xr13c9.qb)={vdd}
.ic v(xdut.xarray.xr13c10.q)={vdd} v(xdut.xarray.xr13c10.qb)=0
.ic v(xdut.xarray.xr13c11.q)=0 v(xdut.xarray.xr13c11.qb)={vdd}
.ic v(xdut.xarray.xr13c12.q)={vdd} v(xdut.xarray.xr13c12.qb)=0
.ic v(xdut.xarray.xr13c13.q)=0 v(xdut.xarray.xr13c13.qb)={vdd}
.ic v(xdut.xarray.xr13c14.q)={vdd} v(xdut.xarray.xr13c14.qb)=0
.ic v(xdut.xarray.xr13c15.q)=0 v(xdut.xarray.xr13c15.qb)={vdd}
.ic v(xdut.xarray.xr14c0.q)=0 v(xdut.xarray.xr14c0.qb)={vdd}
.ic v(xdut.xarray.xr14c1.q)={vdd} v(xdut.xarray.xr14c1.qb)=0
.ic v(xdut.xarray.xr14c2.q)=0 v(xdut.xarray.xr14c2.qb)={vdd}
.ic v(xdut.xarray.xr14c3.q)={vdd} v(xdut.xarray.xr14c3.qb)=0
.ic v(xdut.xarray.xr14c4.q)=0 v(xdut.xarray.xr14c4.qb)={vdd}
.ic v(xdut.xarray.xr14c5.q)={vdd} v(xdut.xarray.xr14c5.qb)=0
.ic v(xdut.xarray.xr14c6.q)=0 v(xdut.xarray.xr14c6.qb)={vdd}
.ic v(xdut.xarray.xr14c7.q)={vdd} v(xdut.xarray.xr14c7.qb)=0
.ic v(xdut.xarray.xr14c8.q)=0 v(xdut.xarray.xr14c8.qb)={vdd}
.ic v(xdut.xarray.xr14c9.q)={vdd} v(xdut.xarray.xr14c9.qb)=0
.ic v(xdut.xarray.xr14c10.q)=0 v(xdut.xarray.xr14c10.qb)={vdd}
.ic v(xdut.xarray.xr14c11.q)={vdd} v(xdut.xarray.xr14c11.qb)=0
.ic v(xdut.xarray.xr14c12.q)=0 v(xdut.xarray.xr14c12.qb)={vdd}
.ic v(xdut.xarray.xr14c13.q)={vdd} v(xdut.xarray.xr14c13.qb)=0
.ic v(xdut.xarray.xr14c14.q)=0 v(xdut.xarray.xr14c14.qb)={vdd}
.ic v(xdut.xarray.xr14c15.q)={vdd} v(xdut.xarray.xr14c15.qb)=0
.ic v(xdut.xarray.xr15c0.q)={vdd} v(xdut.xarray.xr15c0.qb)=0
.ic v(xdut.xarray.xr15c1.q)=0 v(xdut.xarray.xr15c1.qb)={vdd}
.ic v(xdut.xarray.xr15c2.q)={vdd} v(xdut.xarray.xr15c2.qb)=0
.ic v(xdut.xarray.xr15c3.q)=0 v(xdut.xarray.xr15c3.qb)={vdd}
.ic v(xdut.xarray.xr15c4.q)={vdd} v(xdut.xarray.xr15c4.qb)=0
.ic v(xdut.xarray.xr15c5.q)=0 v(xdut.xarray.xr15c5.qb)={vdd}
.ic v(xdut.xarray.xr15c6.q)={vdd} v(xdut.xarray.xr15c6.qb)=0
.ic v(xdut.xarray.xr15c7.q)=0 v(xdut.xarray.xr15c7.qb)={vdd}
.ic v(xdut.xarray.xr15c8.q)={vdd} v(xdut.xarray.xr15c8.qb)=0
.ic v(xdut.xarray.xr15c9.q)=0 v(xdut.xarray.xr15c9.qb)={vdd}
.ic v(xdut.xarray.xr15c10.q)={vdd} v(xdut.xarray.xr15c10.qb)=0
.ic v(xdut.xarray.xr15c11.q)=0 v(xdut.xarray.xr15c11.qb)={vdd}
.ic v(xdut.xarray.xr15c12.q)={vdd} v(xdut.xarray.xr15c12.qb)=0
.ic v(xdut.xarray.xr15c13.q)=0 v(xdut.xarray.xr15c13.qb)={vdd}
.ic v(xdut.xarray.xr15c14.q)={vdd} v(xdut.xarray.xr15c14.qb)=0
.ic v(xdut.xarray.xr15c15.q)=0 v(xdut.xarray.xr15c15.qb)={vdd}

.control
set num_threads=1
save CLK VDD VRET vdd#branch vret#branch Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
tran 0.1n 252n 0 0.5n uic
let vd = v(VDD)[0]
let vh = vd / 2
let errors = 0
let fails = 0
let i_vdd = -1
meas tran i_vdd avg i(vdd) from=70n to=230n
if i_vdd eq -1
  echo measure i_vdd found nothing
  let fails = fails + 1
end
let i_vret = -1
meas tran i_vret avg i(vret) from=70n to=230n
if i_vret eq -1
  echo measure i_vret found nothing
  let fails = fails + 1
end
let v_ret = -1
meas tran v_ret avg v(VRET) from=70n to=230n
if v_ret eq -1
  echo measure v_ret found nothing
  let fails = fails + 1
end
compose strobe values 85n 125n 165n 205n
compose expect values 0 255 0 255
let i = 0
while i < length(strobe)
  let ts = strobe[i]
  let word = expect[i]
  let bit = floor(word / 1) - 2 * floor(word / 2)
  let qv = -1
  meas tran qv find v(Q0) at=$&ts
  if qv eq -1
    let fails = fails + 1
  end
  let errors = errors + (abs(qv - vd * bit) gt vd / 2)
  let bit = floor(word / 2) - 2 * floor(word / 4)
  let qv = -1
  meas tran qv find v(Q1) at=$&ts
  if qv eq -1
    let fails = fails + 1
  end
  let errors = errors + (abs(qv - vd * bit) gt vd / 2)
  let bit = floor(word / 4) - 2 * floor(word / 8)
  let qv = -1
  meas tran qv find v(Q2) at=$&ts
  if qv eq -1
    let fails = fails + 1
  end
  let errors = errors + (abs(qv - vd * bit) gt vd / 2)
  let bit = floor(word / 8) - 2 * floor(word / 16)
  let qv = -1
  meas tran qv find v(Q3) at=$&ts
  if qv eq -1
    let fails = fails + 1
  end
  let errors = errors + (abs(qv - vd * bit) gt vd / 2)
  let bit = floor(word / 16) - 2 * floor(word / 32)
  let qv = -1
  meas tran qv find v(Q4) at=$&ts
  if qv eq -1
    let fails = fails + 1
  end
  let errors = errors + (abs(qv - vd * bit) gt vd / 2)
  let bit = floor(word / 32) - 2 * floor(word / 64)
  let qv = -1
  meas tran qv find v(Q5) at=$&ts
  if qv eq -1
    let fails = fails + 1
  end
  let errors = errors + (abs(qv - vd * bit) gt vd / 2)
  let bit = floor(word / 64) - 2 * floor(word / 128)
  let qv = -1
  meas tran qv find v(Q6) at=$&ts
  if qv eq -1
    let fails = fails + 1
  end
  let errors = errors + (abs(qv - vd * bit) gt vd / 2)
  let bit = floor(word / 128) - 2 * floor(word / 256)
  let qv = -1
  meas tran qv find v(Q7) at=$&ts
  if qv eq -1
    let fails = fails + 1
  end
  let errors = errors + (abs(qv - vd * bit) gt vd / 2)
  let i = i + 1
end
let p_uW = -(i_vdd * vd + i_vret * v_ret) * 1e6
echo power: average over edges 3 to 10, 8 cycles at 50 MHz
print p_uW errors fails
echo figure source: schematic (periphery and array both schematic, estimated wire loads)
set cpu = `python3 -c "import os; d = '/proc/' + str(os.getppid()); d = d if open(d + '/comm').read().startswith('ngspice') else '/proc/' + open(d + '/stat').read().split(')')[-1].split()[1]; print(round(int(open(d + '/schedstat').read().split()[0]) / 1e9, 2))"`
echo cpu_s = $cpu
.endc
.end
