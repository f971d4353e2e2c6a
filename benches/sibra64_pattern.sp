SIBRA-64 pattern bench
* typed out by scripts/type_benches64.py; edit that script, not this deck

* vdd and vret come from the corner that runs this deck. sibra/macro64.py runs it with the
* array that sibra/reduced.py builds from the signed-off netlists in place of the include below.
.include ../build/ctrl/sibra64_ctrl_routed.spice
.include ../build/cells/sibra64_ainv.spice
.include ../build/cells/sibra64_pnand2.spice
.include ../build/cells/sibra64_nand3.spice
.include ../build/cells/sibra64_pdrv.spice
.include ../build/cells/sibra64_rsdrv.spice
.include ../build/cells/sibra64_cwdrv.spice
.include ../build/cells/sibra64_lwl.spice
.include ../build/cells/sibra64_wlen.spice
.include ../build/cells/sibra64_sadly.spice
.include ../build/cells/sibra64_predrv.spice
.include ../build/cells/sibra64_precharge.spice
.include ../build/cells/sibra64_mux.spice
.include ../build/cells/sibra_sa.spice
.include ../build/cells/sibra64_header.spice
.include ../build/benches/sibra64_array_reduced.sp
.include ../spice/sibra64_rowdec.sp
.include ../spice/sibra64_wordlines.sp
.include ../spice/sibra64_colio.sp
.include ../spice/sibra64_macro.sp

* supplies
vdd VDD 0 {vdd}
vret VRET 0 {vret}
vss VSS 0 0
vssa VSSA 0 0

* macro with its output loads
xdut CLK RST_N CS WE A0 A1 A2 A3 A4 A5 A6 A7 A8 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VRET VSS VSSA sibra64_macro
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
vcs cs_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 270.2n {vdd} 270.3n 0 290.2n 0 290.3n {vdd} 770.2n {vdd} 770.3n 0 790.2n 0 790.3n {vdd})
rcs cs_src CS 100
vwe we_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 270.2n {vdd} 270.3n 0 530.2n 0 530.3n {vdd} 770.2n {vdd} 770.3n 0)
rwe we_src WE 100
va0 a0_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 110.2n {vdd} 110.3n 0 130.2n 0 130.3n {vdd} 150.2n {vdd} 150.3n 0 170.2n 0 170.3n {vdd} 190.2n {vdd} 190.3n 0 210.2n 0 210.3n {vdd} 230.2n {vdd} 230.3n 0 250.2n 0 250.3n {vdd} 270.2n {vdd} 270.3n 0 290.2n 0 290.3n {vdd} 370.2n {vdd} 370.3n 0 390.2n 0 390.3n {vdd} 410.2n {vdd} 410.3n 0 430.2n 0 430.3n {vdd} 450.2n {vdd} 450.3n 0 470.2n 0 470.3n {vdd} 490.2n {vdd} 490.3n 0 510.2n 0 510.3n {vdd} 610.2n {vdd} 610.3n 0 630.2n 0 630.3n {vdd} 650.2n {vdd} 650.3n 0 670.2n 0 670.3n {vdd} 690.2n {vdd} 690.3n 0 710.2n 0 710.3n {vdd} 730.2n {vdd} 730.3n 0 750.2n 0 750.3n {vdd} 770.2n {vdd} 770.3n 0 790.2n 0 790.3n {vdd} 890.2n {vdd} 890.3n 0 910.2n 0 910.3n {vdd} 930.2n {vdd} 930.3n 0 950.2n 0 950.3n {vdd} 970.2n {vdd} 970.3n 0 990.2n 0 990.3n {vdd} 1010.2n {vdd} 1010.3n 0)
ra0 a0_src A0 100
va1 a1_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 110.2n {vdd} 110.3n 0 150.2n 0 150.3n {vdd} 190.2n {vdd} 190.3n 0 230.2n 0 230.3n {vdd} 270.2n {vdd} 270.3n 0 290.2n 0 290.3n {vdd} 370.2n {vdd} 370.3n 0 410.2n 0 410.3n {vdd} 450.2n {vdd} 450.3n 0 490.2n 0 490.3n {vdd} 610.2n {vdd} 610.3n 0 650.2n 0 650.3n {vdd} 690.2n {vdd} 690.3n 0 730.2n 0 730.3n {vdd} 770.2n {vdd} 770.3n 0 790.2n 0 790.3n {vdd} 870.2n {vdd} 870.3n 0 910.2n 0 910.3n {vdd} 950.2n {vdd} 950.3n 0 990.2n 0 990.3n {vdd})
ra1 a1_src A1 100
va2 a2_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 110.2n {vdd} 110.3n 0 190.2n 0 190.3n {vdd} 270.2n {vdd} 270.3n 0 290.2n 0 290.3n {vdd} 370.2n {vdd} 370.3n 0 450.2n 0 450.3n {vdd} 610.2n {vdd} 610.3n 0 690.2n 0 690.3n {vdd} 770.2n {vdd} 770.3n 0 790.2n 0 790.3n {vdd} 870.2n {vdd} 870.3n 0 950.2n 0 950.3n {vdd})
ra2 a2_src A2 100
va3 a3_src 0 pwl(0 0 50.2n 0 50.3n {vdd} 90.2n {vdd} 90.3n 0 110.2n 0 110.3n {vdd} 270.2n {vdd} 270.3n 0 310.2n 0 310.3n {vdd} 330.2n {vdd} 330.3n 0 350.2n 0 350.3n {vdd} 530.2n {vdd} 530.3n 0 550.2n 0 550.3n {vdd} 590.2n {vdd} 590.3n 0 610.2n 0 610.3n {vdd} 770.2n {vdd} 770.3n 0 790.2n 0 790.3n {vdd} 810.2n {vdd} 810.3n 0 830.2n 0 830.3n {vdd} 850.2n {vdd} 850.3n 0 870.2n 0 870.3n {vdd})
ra3 a3_src A3 100
va4 a4_src 0 pwl(0 0 70.2n 0 70.3n {vdd} 270.2n {vdd} 270.3n 0 330.2n 0 330.3n {vdd} 530.2n {vdd} 530.3n 0 570.2n 0 570.3n {vdd} 770.2n {vdd} 770.3n 0 830.2n 0 830.3n {vdd})
ra4 a4_src A4 100
va5 a5_src 0 pwl(0 0 70.2n 0 70.3n {vdd} 270.2n {vdd} 270.3n 0 330.2n 0 330.3n {vdd} 530.2n {vdd} 530.3n 0 570.2n 0 570.3n {vdd} 770.2n {vdd} 770.3n 0 830.2n 0 830.3n {vdd})
ra5 a5_src A5 100
va6 a6_src 0 pwl(0 0 70.2n 0 70.3n {vdd} 270.2n {vdd} 270.3n 0 330.2n 0 330.3n {vdd} 530.2n {vdd} 530.3n 0 570.2n 0 570.3n {vdd} 770.2n {vdd} 770.3n 0 830.2n 0 830.3n {vdd})
ra6 a6_src A6 100
va7 a7_src 0 pwl(0 0 70.2n 0 70.3n {vdd} 270.2n {vdd} 270.3n 0 330.2n 0 330.3n {vdd} 530.2n {vdd} 530.3n 0 570.2n 0 570.3n {vdd} 770.2n {vdd} 770.3n 0 830.2n 0 830.3n {vdd})
ra7 a7_src A7 100
va8 a8_src 0 pwl(0 0 90.2n 0 90.3n {vdd} 270.2n {vdd} 270.3n 0 330.2n 0 330.3n {vdd} 350.2n {vdd} 350.3n 0 370.2n 0 370.3n {vdd} 530.2n {vdd} 530.3n 0 590.2n 0 590.3n {vdd} 770.2n {vdd} 770.3n 0 850.2n 0 850.3n {vdd})
ra8 a8_src A8 100
vd0 d0_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 130.2n {vdd} 130.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0 230.2n 0 230.3n {vdd} 250.2n {vdd} 250.3n 0 550.2n 0 550.3n {vdd} 590.2n {vdd} 590.3n 0 630.2n 0 630.3n {vdd} 650.2n {vdd} 650.3n 0 670.2n 0 670.3n {vdd} 690.2n {vdd} 690.3n 0 710.2n 0 710.3n {vdd} 730.2n {vdd} 730.3n 0 750.2n 0 750.3n {vdd} 770.2n {vdd} 770.3n 0)
rd0 d0_src D0 100
vd1 d1_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 130.2n {vdd} 130.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0 230.2n 0 230.3n {vdd} 250.2n {vdd} 250.3n 0 550.2n 0 550.3n {vdd} 590.2n {vdd} 590.3n 0 630.2n 0 630.3n {vdd} 650.2n {vdd} 650.3n 0 670.2n 0 670.3n {vdd} 690.2n {vdd} 690.3n 0 710.2n 0 710.3n {vdd} 730.2n {vdd} 730.3n 0 750.2n 0 750.3n {vdd} 770.2n {vdd} 770.3n 0)
rd1 d1_src D1 100
vd2 d2_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 130.2n {vdd} 130.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0 230.2n 0 230.3n {vdd} 250.2n {vdd} 250.3n 0 550.2n 0 550.3n {vdd} 590.2n {vdd} 590.3n 0 630.2n 0 630.3n {vdd} 650.2n {vdd} 650.3n 0 670.2n 0 670.3n {vdd} 690.2n {vdd} 690.3n 0 710.2n 0 710.3n {vdd} 730.2n {vdd} 730.3n 0 750.2n 0 750.3n {vdd} 770.2n {vdd} 770.3n 0)
rd2 d2_src D2 100
vd3 d3_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 130.2n {vdd} 130.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0 230.2n 0 230.3n {vdd} 250.2n {vdd} 250.3n 0 550.2n 0 550.3n {vdd} 590.2n {vdd} 590.3n 0 630.2n 0 630.3n {vdd} 650.2n {vdd} 650.3n 0 670.2n 0 670.3n {vdd} 690.2n {vdd} 690.3n 0 710.2n 0 710.3n {vdd} 730.2n {vdd} 730.3n 0 750.2n 0 750.3n {vdd} 770.2n {vdd} 770.3n 0)
rd3 d3_src D3 100
vd4 d4_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 130.2n {vdd} 130.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0 230.2n 0 230.3n {vdd} 250.2n {vdd} 250.3n 0 550.2n 0 550.3n {vdd} 590.2n {vdd} 590.3n 0 630.2n 0 630.3n {vdd} 650.2n {vdd} 650.3n 0 670.2n 0 670.3n {vdd} 690.2n {vdd} 690.3n 0 710.2n 0 710.3n {vdd} 730.2n {vdd} 730.3n 0 750.2n 0 750.3n {vdd} 770.2n {vdd} 770.3n 0)
rd4 d4_src D4 100
vd5 d5_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 130.2n {vdd} 130.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0 230.2n 0 230.3n {vdd} 250.2n {vdd} 250.3n 0 550.2n 0 550.3n {vdd} 590.2n {vdd} 590.3n 0 630.2n 0 630.3n {vdd} 650.2n {vdd} 650.3n 0 670.2n 0 670.3n {vdd} 690.2n {vdd} 690.3n 0 710.2n 0 710.3n {vdd} 730.2n {vdd} 730.3n 0 750.2n 0 750.3n {vdd} 770.2n {vdd} 770.3n 0)
rd5 d5_src D5 100
vd6 d6_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 130.2n {vdd} 130.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0 230.2n 0 230.3n {vdd} 250.2n {vdd} 250.3n 0 550.2n 0 550.3n {vdd} 590.2n {vdd} 590.3n 0 630.2n 0 630.3n {vdd} 650.2n {vdd} 650.3n 0 670.2n 0 670.3n {vdd} 690.2n {vdd} 690.3n 0 710.2n 0 710.3n {vdd} 730.2n {vdd} 730.3n 0 750.2n 0 750.3n {vdd} 770.2n {vdd} 770.3n 0)
rd6 d6_src D6 100
vd7 d7_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 130.2n {vdd} 130.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0 230.2n 0 230.3n {vdd} 250.2n {vdd} 250.3n 0 550.2n 0 550.3n {vdd} 590.2n {vdd} 590.3n 0 630.2n 0 630.3n {vdd} 650.2n {vdd} 650.3n 0 670.2n 0 670.3n {vdd} 690.2n {vdd} 690.3n 0 710.2n 0 710.3n {vdd} 730.2n {vdd} 730.3n 0 750.2n 0 750.3n {vdd} 770.2n {vdd} 770.3n 0)
rd7 d7_src D7 100
vsleep sleep_src 0 pwl(0 0)
rsleep sleep_src SLEEP 100

* initial conditions of the active state
.ic v(xdut.VDDA)={vdd} v(xdut.xheader.gv)=0 v(xdut.xheader.gr)={vdd}

* inverse checkerboard on the whole cells, ones on the loads
.include ../build/benches/sibra64_checkerboard_inverse.inc

.control
set num_threads=1
save VDD xdut.SAE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 xdut.COL0 xdut.COL1 xdut.COL2 xdut.COL3 xdut.COL4 xdut.COL5 xdut.COL6 xdut.COL7 xdut.EN xdut.RS0 xdut.RS1 xdut.RS31 xdut.RS62 xdut.RS63 xdut.WLEN xdut.WL7 xdut.WL15 xdut.WL255 xdut.WL503 xdut.WL504 xdut.WL505 xdut.WL506 xdut.WL507 xdut.WL508 xdut.WL509 xdut.WL510 xdut.WL511 xdut.xslice0.dl xdut.xslice0.dlb xdut.xslice1.dl xdut.xslice1.dlb xdut.xslice2.dl xdut.xslice2.dlb xdut.xslice3.dl xdut.xslice3.dlb xdut.xslice4.dl xdut.xslice4.dlb xdut.xslice5.dl xdut.xslice5.dlb xdut.xslice6.dl xdut.xslice6.dlb xdut.xslice7.dl xdut.xslice7.dlb xdut.xarray.xr0c15.q xdut.xarray.xr0c15.qb xdut.xarray.xr0c23.q xdut.xarray.xr0c23.qb xdut.xarray.xr0c31.q xdut.xarray.xr0c31.qb xdut.xarray.xr0c39.q xdut.xarray.xr0c39.qb xdut.xarray.xr0c47.q xdut.xarray.xr0c47.qb xdut.xarray.xr0c55.q xdut.xarray.xr0c55.qb xdut.xarray.xr0c63.q xdut.xarray.xr0c63.qb xdut.xarray.xr0c7.q xdut.xarray.xr0c7.qb xdut.xarray.xr1c15.q xdut.xarray.xr1c15.qb xdut.xarray.xr1c23.q xdut.xarray.xr1c23.qb xdut.xarray.xr1c31.q xdut.xarray.xr1c31.qb xdut.xarray.xr1c39.q xdut.xarray.xr1c39.qb xdut.xarray.xr1c47.q xdut.xarray.xr1c47.qb xdut.xarray.xr1c55.q xdut.xarray.xr1c55.qb xdut.xarray.xr1c63.q xdut.xarray.xr1c63.qb xdut.xarray.xr1c7.q xdut.xarray.xr1c7.qb xdut.xarray.xr31c15.q xdut.xarray.xr31c15.qb xdut.xarray.xr31c23.q xdut.xarray.xr31c23.qb xdut.xarray.xr31c31.q xdut.xarray.xr31c31.qb xdut.xarray.xr31c39.q xdut.xarray.xr31c39.qb xdut.xarray.xr31c47.q xdut.xarray.xr31c47.qb xdut.xarray.xr31c55.q xdut.xarray.xr31c55.qb xdut.xarray.xr31c63.q xdut.xarray.xr31c63.qb xdut.xarray.xr31c7.q xdut.xarray.xr31c7.qb xdut.xarray.xr62c15.q xdut.xarray.xr62c15.qb xdut.xarray.xr62c23.q xdut.xarray.xr62c23.qb xdut.xarray.xr62c31.q xdut.xarray.xr62c31.qb xdut.xarray.xr62c39.q xdut.xarray.xr62c39.qb xdut.xarray.xr62c47.q xdut.xarray.xr62c47.qb xdut.xarray.xr62c55.q xdut.xarray.xr62c55.qb xdut.xarray.xr62c63.q xdut.xarray.xr62c63.qb xdut.xarray.xr62c7.q xdut.xarray.xr62c7.qb xdut.xarray.xr63c0.q xdut.xarray.xr63c0.qb xdut.xarray.xr63c1.q xdut.xarray.xr63c1.qb xdut.xarray.xr63c10.q xdut.xarray.xr63c10.qb xdut.xarray.xr63c11.q xdut.xarray.xr63c11.qb xdut.xarray.xr63c12.q xdut.xarray.xr63c12.qb xdut.xarray.xr63c13.q xdut.xarray.xr63c13.qb xdut.xarray.xr63c14.q xdut.xarray.xr63c14.qb xdut.xarray.xr63c15.q xdut.xarray.xr63c15.qb xdut.xarray.xr63c16.q xdut.xarray.xr63c16.qb xdut.xarray.xr63c17.q xdut.xarray.xr63c17.qb xdut.xarray.xr63c18.q xdut.xarray.xr63c18.qb xdut.xarray.xr63c19.q xdut.xarray.xr63c19.qb xdut.xarray.xr63c2.q xdut.xarray.xr63c2.qb xdut.xarray.xr63c20.q xdut.xarray.xr63c20.qb xdut.xarray.xr63c21.q xdut.xarray.xr63c21.qb xdut.xarray.xr63c22.q xdut.xarray.xr63c22.qb xdut.xarray.xr63c23.q xdut.xarray.xr63c23.qb xdut.xarray.xr63c24.q xdut.xarray.xr63c24.qb xdut.xarray.xr63c25.q xdut.xarray.xr63c25.qb xdut.xarray.xr63c26.q xdut.xarray.xr63c26.qb xdut.xarray.xr63c27.q xdut.xarray.xr63c27.qb xdut.xarray.xr63c28.q xdut.xarray.xr63c28.qb xdut.xarray.xr63c29.q xdut.xarray.xr63c29.qb xdut.xarray.xr63c3.q xdut.xarray.xr63c3.qb xdut.xarray.xr63c30.q xdut.xarray.xr63c30.qb xdut.xarray.xr63c31.q xdut.xarray.xr63c31.qb xdut.xarray.xr63c32.q xdut.xarray.xr63c32.qb xdut.xarray.xr63c33.q xdut.xarray.xr63c33.qb xdut.xarray.xr63c34.q xdut.xarray.xr63c34.qb xdut.xarray.xr63c35.q xdut.xarray.xr63c35.qb xdut.xarray.xr63c36.q xdut.xarray.xr63c36.qb xdut.xarray.xr63c37.q xdut.xarray.xr63c37.qb xdut.xarray.xr63c38.q xdut.xarray.xr63c38.qb xdut.xarray.xr63c39.q xdut.xarray.xr63c39.qb xdut.xarray.xr63c4.q xdut.xarray.xr63c4.qb xdut.xarray.xr63c40.q xdut.xarray.xr63c40.qb xdut.xarray.xr63c41.q xdut.xarray.xr63c41.qb xdut.xarray.xr63c42.q xdut.xarray.xr63c42.qb xdut.xarray.xr63c43.q xdut.xarray.xr63c43.qb xdut.xarray.xr63c44.q xdut.xarray.xr63c44.qb xdut.xarray.xr63c45.q xdut.xarray.xr63c45.qb xdut.xarray.xr63c46.q xdut.xarray.xr63c46.qb xdut.xarray.xr63c47.q xdut.xarray.xr63c47.qb xdut.xarray.xr63c48.q xdut.xarray.xr63c48.qb xdut.xarray.xr63c49.q xdut.xarray.xr63c49.qb xdut.xarray.xr63c5.q xdut.xarray.xr63c5.qb xdut.xarray.xr63c50.q xdut.xarray.xr63c50.qb xdut.xarray.xr63c51.q xdut.xarray.xr63c51.qb xdut.xarray.xr63c52.q xdut.xarray.xr63c52.qb xdut.xarray.xr63c53.q xdut.xarray.xr63c53.qb xdut.xarray.xr63c54.q xdut.xarray.xr63c54.qb xdut.xarray.xr63c55.q xdut.xarray.xr63c55.qb xdut.xarray.xr63c56.q xdut.xarray.xr63c56.qb xdut.xarray.xr63c57.q xdut.xarray.xr63c57.qb xdut.xarray.xr63c58.q xdut.xarray.xr63c58.qb xdut.xarray.xr63c59.q xdut.xarray.xr63c59.qb xdut.xarray.xr63c6.q xdut.xarray.xr63c6.qb xdut.xarray.xr63c60.q xdut.xarray.xr63c60.qb xdut.xarray.xr63c61.q xdut.xarray.xr63c61.qb xdut.xarray.xr63c62.q xdut.xarray.xr63c62.qb xdut.xarray.xr63c63.q xdut.xarray.xr63c63.qb xdut.xarray.xr63c7.q xdut.xarray.xr63c7.qb xdut.xarray.xr63c8.q xdut.xarray.xr63c8.qb xdut.xarray.xr63c9.q xdut.xarray.xr63c9.qb
tran 1n 1046n 0 1n uic
let vd = v(VDD)[0]
let vh = vd / 2
let errors = 0
let fails = 0
.include ../build/benches/sibra64_pattern_reads.inc
echo reads checked: 25 of 8 bits
.include ../build/benches/sibra64_pattern_margins.inc
.include ../build/benches/sibra64_pattern_timing.inc
.include ../build/benches/sibra64_pattern_cells.inc

* print the figures only if every measure found its value
if fails eq 0
  echo figures follow
  print errors t_write_margin_ps t_wl_after_sae_ps split_min_mV t_wlen_margin_ps wlen_idle_peak_mV cell_errors
else
  echo error: $&fails measures found nothing so no figure is printed
end
echo figure source: periphery schematic with estimated wire loads, reduced array from the extracted bit cell and the schematic 64 x 64 array (sibra/reduced.py) and controller routed (kit standard cells, SPEF wiring capacitance to VSS)
rusage traniter tranpoints
set cpu = `python3 -c "import os; d = '/proc/' + str(os.getppid()); d = d if open(d + '/comm').read().startswith('ngspice') else '/proc/' + open(d + '/stat').read().split(')')[-1].split()[1]; print(round(int(open(d + '/schedstat').read().split()[0]) / 1e9, 2))"`
echo cpu_s = $cpu
echo SIBRA_RUN_COMPLETE
.endc
.end
