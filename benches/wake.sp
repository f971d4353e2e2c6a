SIBRA wake bench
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
vssa VSSA 0 0

* macro with its output loads
xdut CLK RST_N CS WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VRET VSS VSSA sibra_macro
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
vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 390n 0 390.1n {vdd} 400n {vdd} 400.1n 0 410n 0 410.1n {vdd} 420n {vdd} 420.1n 0 430n 0 430.1n {vdd} 440n {vdd} 440.1n 0 450n 0 450.1n {vdd} 460n {vdd} 460.1n 0 470n 0 470.1n {vdd} 480n {vdd} 480.1n 0)
rclk clk_src CLK 100
vrst_n rst_n_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst_n rst_n_src RST_N 100
vcs cs_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 50.2n {vdd} 50.3n 0 390.2n 0 390.3n {vdd} 430.2n {vdd} 430.3n 0)
rcs cs_src CS 100
vwe we_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 390.2n 0 390.3n {vdd} 410.2n {vdd} 410.3n 0)
rwe we_src WE 100
va0 a0_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 390.2n 0 390.3n {vdd} 430.2n {vdd} 430.3n 0)
ra0 a0_src A0 100
va1 a1_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 50.2n {vdd} 50.3n 0 410.2n 0 410.3n {vdd} 430.2n {vdd} 430.3n 0)
ra1 a1_src A1 100
va2 a2_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 50.2n {vdd} 50.3n 0 390.2n 0 390.3n {vdd} 430.2n {vdd} 430.3n 0)
ra2 a2_src A2 100
va3 a3_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 50.2n {vdd} 50.3n 0 410.2n 0 410.3n {vdd} 430.2n {vdd} 430.3n 0)
ra3 a3_src A3 100
va4 a4_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 50.2n {vdd} 50.3n 0 410.2n 0 410.3n {vdd} 430.2n {vdd} 430.3n 0)
ra4 a4_src A4 100
vd0 d0_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0)
rd0 d0_src D0 100
vd1 d1_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0)
rd1 d1_src D1 100
vd2 d2_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0)
rd2 d2_src D2 100
vd3 d3_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0)
rd3 d3_src D3 100
vd4 d4_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0)
rd4 d4_src D4 100
vd5 d5_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0)
rd5 d5_src D5 100
vd6 d6_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0)
rd6 d6_src D6 100
vd7 d7_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0)
rd7 d7_src D7 100
vsleep sleep_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 70.2n {vdd} 70.3n 0)
rsleep sleep_src SLEEP 100

* initial conditions of the active state
.ic v(xdut.VDDA)={vdd} v(xdut.xheader.gv)=0 v(xdut.xheader.gr)={vdd}

* checkerboard preloaded
.include ../build/benches/checkerboard.inc

.control
set num_threads=1
save CLK VDD VRET xdut.WLEN xdut.VDDA Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 xdut.xarray.xr0c0.q xdut.xarray.xr0c1.q xdut.xarray.xr0c2.q xdut.xarray.xr0c3.q xdut.xarray.xr0c4.q xdut.xarray.xr0c5.q xdut.xarray.xr0c6.q xdut.xarray.xr0c7.q xdut.xarray.xr0c8.q xdut.xarray.xr0c9.q xdut.xarray.xr0c10.q xdut.xarray.xr0c11.q xdut.xarray.xr0c12.q xdut.xarray.xr0c13.q xdut.xarray.xr0c14.q xdut.xarray.xr0c15.q xdut.xarray.xr1c0.q xdut.xarray.xr1c1.q xdut.xarray.xr1c2.q xdut.xarray.xr1c3.q xdut.xarray.xr1c4.q xdut.xarray.xr1c5.q xdut.xarray.xr1c6.q xdut.xarray.xr1c7.q xdut.xarray.xr1c8.q xdut.xarray.xr1c9.q xdut.xarray.xr1c10.q xdut.xarray.xr1c11.q xdut.xarray.xr1c12.q xdut.xarray.xr1c13.q xdut.xarray.xr1c14.q xdut.xarray.xr1c15.q xdut.xarray.xr2c0.q xdut.xarray.xr2c1.q xdut.xarray.xr2c2.q xdut.xarray.xr2c3.q xdut.xarray.xr2c4.q xdut.xarray.xr2c5.q xdut.xarray.xr2c6.q xdut.xarray.xr2c7.q xdut.xarray.xr2c8.q xdut.xarray.xr2c9.q xdut.xarray.xr2c10.q xdut.xarray.xr2c11.q xdut.xarray.xr2c12.q xdut.xarray.xr2c13.q xdut.xarray.xr2c14.q xdut.xarray.xr2c15.q xdut.xarray.xr3c0.q xdut.xarray.xr3c1.q xdut.xarray.xr3c2.q xdut.xarray.xr3c3.q xdut.xarray.xr3c4.q xdut.xarray.xr3c5.q xdut.xarray.xr3c6.q xdut.xarray.xr3c7.q xdut.xarray.xr3c8.q xdut.xarray.xr3c9.q xdut.xarray.xr3c10.q xdut.xarray.xr3c11.q xdut.xarray.xr3c12.q xdut.xarray.xr3c13.q xdut.xarray.xr3c14.q xdut.xarray.xr3c15.q xdut.xarray.xr4c0.q xdut.xarray.xr4c1.q xdut.xarray.xr4c2.q xdut.xarray.xr4c3.q xdut.xarray.xr4c4.q xdut.xarray.xr4c5.q xdut.xarray.xr4c6.q xdut.xarray.xr4c7.q xdut.xarray.xr4c8.q xdut.xarray.xr4c9.q xdut.xarray.xr4c10.q xdut.xarray.xr4c11.q xdut.xarray.xr4c12.q xdut.xarray.xr4c13.q xdut.xarray.xr4c14.q xdut.xarray.xr4c15.q xdut.xarray.xr5c0.q xdut.xarray.xr5c1.q xdut.xarray.xr5c2.q xdut.xarray.xr5c3.q xdut.xarray.xr5c4.q xdut.xarray.xr5c5.q xdut.xarray.xr5c6.q xdut.xarray.xr5c7.q xdut.xarray.xr5c8.q xdut.xarray.xr5c9.q xdut.xarray.xr5c10.q xdut.xarray.xr5c11.q xdut.xarray.xr5c12.q xdut.xarray.xr5c13.q xdut.xarray.xr5c14.q xdut.xarray.xr5c15.q xdut.xarray.xr6c0.q xdut.xarray.xr6c1.q xdut.xarray.xr6c2.q xdut.xarray.xr6c3.q xdut.xarray.xr6c4.q xdut.xarray.xr6c5.q xdut.xarray.xr6c6.q xdut.xarray.xr6c7.q xdut.xarray.xr6c8.q xdut.xarray.xr6c9.q xdut.xarray.xr6c10.q xdut.xarray.xr6c11.q xdut.xarray.xr6c12.q xdut.xarray.xr6c13.q xdut.xarray.xr6c14.q xdut.xarray.xr6c15.q xdut.xarray.xr7c0.q xdut.xarray.xr7c1.q xdut.xarray.xr7c2.q xdut.xarray.xr7c3.q xdut.xarray.xr7c4.q xdut.xarray.xr7c5.q xdut.xarray.xr7c6.q xdut.xarray.xr7c7.q xdut.xarray.xr7c8.q xdut.xarray.xr7c9.q xdut.xarray.xr7c10.q xdut.xarray.xr7c11.q xdut.xarray.xr7c12.q xdut.xarray.xr7c13.q xdut.xarray.xr7c14.q xdut.xarray.xr7c15.q xdut.xarray.xr8c0.q xdut.xarray.xr8c1.q xdut.xarray.xr8c2.q xdut.xarray.xr8c3.q xdut.xarray.xr8c4.q xdut.xarray.xr8c5.q xdut.xarray.xr8c6.q xdut.xarray.xr8c7.q xdut.xarray.xr8c8.q xdut.xarray.xr8c9.q xdut.xarray.xr8c10.q xdut.xarray.xr8c11.q xdut.xarray.xr8c12.q xdut.xarray.xr8c13.q xdut.xarray.xr8c14.q xdut.xarray.xr8c15.q xdut.xarray.xr9c0.q xdut.xarray.xr9c1.q xdut.xarray.xr9c2.q xdut.xarray.xr9c3.q xdut.xarray.xr9c4.q xdut.xarray.xr9c5.q xdut.xarray.xr9c6.q xdut.xarray.xr9c7.q xdut.xarray.xr9c8.q xdut.xarray.xr9c9.q xdut.xarray.xr9c10.q xdut.xarray.xr9c11.q xdut.xarray.xr9c12.q xdut.xarray.xr9c13.q xdut.xarray.xr9c14.q xdut.xarray.xr9c15.q xdut.xarray.xr10c0.q xdut.xarray.xr10c1.q xdut.xarray.xr10c2.q xdut.xarray.xr10c3.q xdut.xarray.xr10c4.q xdut.xarray.xr10c5.q xdut.xarray.xr10c6.q xdut.xarray.xr10c7.q xdut.xarray.xr10c8.q xdut.xarray.xr10c9.q xdut.xarray.xr10c10.q xdut.xarray.xr10c11.q xdut.xarray.xr10c12.q xdut.xarray.xr10c13.q xdut.xarray.xr10c14.q xdut.xarray.xr10c15.q xdut.xarray.xr11c0.q xdut.xarray.xr11c1.q xdut.xarray.xr11c2.q xdut.xarray.xr11c3.q xdut.xarray.xr11c4.q xdut.xarray.xr11c5.q xdut.xarray.xr11c6.q xdut.xarray.xr11c7.q xdut.xarray.xr11c8.q xdut.xarray.xr11c9.q xdut.xarray.xr11c10.q xdut.xarray.xr11c11.q xdut.xarray.xr11c12.q xdut.xarray.xr11c13.q xdut.xarray.xr11c14.q xdut.xarray.xr11c15.q xdut.xarray.xr12c0.q xdut.xarray.xr12c1.q xdut.xarray.xr12c2.q xdut.xarray.xr12c3.q xdut.xarray.xr12c4.q xdut.xarray.xr12c5.q xdut.xarray.xr12c6.q xdut.xarray.xr12c7.q xdut.xarray.xr12c8.q xdut.xarray.xr12c9.q xdut.xarray.xr12c10.q xdut.xarray.xr12c11.q xdut.xarray.xr12c12.q xdut.xarray.xr12c13.q xdut.xarray.xr12c14.q xdut.xarray.xr12c15.q xdut.xarray.xr13c0.q xdut.xarray.xr13c1.q xdut.xarray.xr13c2.q xdut.xarray.xr13c3.q xdut.xarray.xr13c4.q xdut.xarray.xr13c5.q xdut.xarray.xr13c6.q xdut.xarray.xr13c7.q xdut.xarray.xr13c8.q xdut.xarray.xr13c9.q xdut.xarray.xr13c10.q xdut.xarray.xr13c11.q xdut.xarray.xr13c12.q xdut.xarray.xr13c13.q xdut.xarray.xr13c14.q xdut.xarray.xr13c15.q xdut.xarray.xr14c0.q xdut.xarray.xr14c1.q xdut.xarray.xr14c2.q xdut.xarray.xr14c3.q xdut.xarray.xr14c4.q xdut.xarray.xr14c5.q xdut.xarray.xr14c6.q xdut.xarray.xr14c7.q xdut.xarray.xr14c8.q xdut.xarray.xr14c9.q xdut.xarray.xr14c10.q xdut.xarray.xr14c11.q xdut.xarray.xr14c12.q xdut.xarray.xr14c13.q xdut.xarray.xr14c14.q xdut.xarray.xr14c15.q xdut.xarray.xr15c0.q xdut.xarray.xr15c1.q xdut.xarray.xr15c2.q xdut.xarray.xr15c3.q xdut.xarray.xr15c4.q xdut.xarray.xr15c5.q xdut.xarray.xr15c6.q xdut.xarray.xr15c7.q xdut.xarray.xr15c8.q xdut.xarray.xr15c9.q xdut.xarray.xr15c10.q xdut.xarray.xr15c11.q xdut.xarray.xr15c12.q xdut.xarray.xr15c13.q xdut.xarray.xr15c14.q xdut.xarray.xr15c15.q
tran 1n 492n 0 1n uic
let vd = v(VDD)[0]
let vh = vd / 2
let errors = 0
let fails = 0
.include ../build/benches/wake_times.inc
.include ../build/benches/wake_reads.inc
.include ../build/benches/wake_cells.inc
let vr = v(VRET)[0]
let vdda_ret_err_mV = 1000 * max(abs(vdda_high - vr), abs(vdda_low - vr))
let vdda_wake_err_pct = 100 * abs(vd - vdda_wake) / vd
let t_wake_ns = (tq_last - tclk0) * 1e9
let t_first_wlen_ns = (twlen - tclk0) * 1e9
let edge_first_wlen = floor(t_first_wlen_ns / 20 + 0.5)
echo wake: retain from 50 ns, VDDA checked from 70 ns, clock stopped 15 cycles, edge 0 at 390 ns

* print the figures only if every measure found its value
if fails eq 0
  print t_wake_ns t_first_wlen_ns edge_first_wlen vdda_ret_err_mV vdda_wake_err_pct errors
else
  echo error: $&fails measures found nothing, so no figure is printed
end
echo figure source: schematic (periphery and array both schematic, estimated wire loads)
set cpu = `python3 -c "import os; d = '/proc/' + str(os.getppid()); d = d if open(d + '/comm').read().startswith('ngspice') else '/proc/' + open(d + '/stat').read().split(')')[-1].split()[1]; print(round(int(open(d + '/schedstat').read().split()[0]) / 1e9, 2))"`
echo cpu_s = $cpu
.endc
.end
