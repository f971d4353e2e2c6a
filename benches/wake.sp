SIBRA wake bench
* typed out by scripts/type_benches.py; edit that script, not this deck

* vdd and vret come from the corner that runs this deck
.include ../build/ctrl/sibra_ctrl_routed.spice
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
vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 1000000090n 0 1000000090.1n {vdd} 1000000100n {vdd} 1000000100.1n 0 1000000110n 0 1000000110.1n {vdd} 1000000120n {vdd} 1000000120.1n 0 1000000130n 0 1000000130.1n {vdd} 1000000140n {vdd} 1000000140.1n 0 1000000150n 0 1000000150.1n {vdd} 1000000160n {vdd} 1000000160.1n 0 1000000170n 0 1000000170.1n {vdd} 1000000180n {vdd} 1000000180.1n 0)
rclk clk_src CLK 100
vrst_n rst_n_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst_n rst_n_src RST_N 100
vcs cs_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 50.2n {vdd} 50.3n 0 1000000090.2n 0 1000000090.3n {vdd} 1000000130.2n {vdd} 1000000130.3n 0)
rcs cs_src CS 100
vwe we_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 1000000090.2n 0 1000000090.3n {vdd} 1000000110.2n {vdd} 1000000110.3n 0)
rwe we_src WE 100
va0 a0_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 1000000090.2n 0 1000000090.3n {vdd} 1000000130.2n {vdd} 1000000130.3n 0)
ra0 a0_src A0 100
va1 a1_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 50.2n {vdd} 50.3n 0 1000000110.2n 0 1000000110.3n {vdd} 1000000130.2n {vdd} 1000000130.3n 0)
ra1 a1_src A1 100
va2 a2_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 50.2n {vdd} 50.3n 0 1000000090.2n 0 1000000090.3n {vdd} 1000000130.2n {vdd} 1000000130.3n 0)
ra2 a2_src A2 100
va3 a3_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 50.2n {vdd} 50.3n 0 1000000110.2n 0 1000000110.3n {vdd} 1000000130.2n {vdd} 1000000130.3n 0)
ra3 a3_src A3 100
va4 a4_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 50.2n {vdd} 50.3n 0 1000000110.2n 0 1000000110.3n {vdd} 1000000130.2n {vdd} 1000000130.3n 0)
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
vsleep sleep_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 1000000070.2n {vdd} 1000000070.3n 0)
rsleep sleep_src SLEEP 100

* initial conditions of the active state
.ic v(xdut.VDDA)={vdd} v(xdut.xheader.gv)=0 v(xdut.xheader.gr)={vdd}

* checkerboard preloaded
.include ../build/benches/checkerboard.inc

.control
set num_threads=1
save CLK VDD VRET xdut.WLEN xdut.VDDA Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 xdut.xarray.xr0c0_q xdut.xarray.xr0c1_q xdut.xarray.xr0c2_q xdut.xarray.xr0c3_q xdut.xarray.xr0c4_q xdut.xarray.xr0c5_q xdut.xarray.xr0c6_q xdut.xarray.xr0c7_q xdut.xarray.xr0c8_q xdut.xarray.xr0c9_q xdut.xarray.xr0c10_q xdut.xarray.xr0c11_q xdut.xarray.xr0c12_q xdut.xarray.xr0c13_q xdut.xarray.xr0c14_q xdut.xarray.xr0c15_q xdut.xarray.xr1c0_q xdut.xarray.xr1c1_q xdut.xarray.xr1c2_q xdut.xarray.xr1c3_q xdut.xarray.xr1c4_q xdut.xarray.xr1c5_q xdut.xarray.xr1c6_q xdut.xarray.xr1c7_q xdut.xarray.xr1c8_q xdut.xarray.xr1c9_q xdut.xarray.xr1c10_q xdut.xarray.xr1c11_q xdut.xarray.xr1c12_q xdut.xarray.xr1c13_q xdut.xarray.xr1c14_q xdut.xarray.xr1c15_q xdut.xarray.xr2c0_q xdut.xarray.xr2c1_q xdut.xarray.xr2c2_q xdut.xarray.xr2c3_q xdut.xarray.xr2c4_q xdut.xarray.xr2c5_q xdut.xarray.xr2c6_q xdut.xarray.xr2c7_q xdut.xarray.xr2c8_q xdut.xarray.xr2c9_q xdut.xarray.xr2c10_q xdut.xarray.xr2c11_q xdut.xarray.xr2c12_q xdut.xarray.xr2c13_q xdut.xarray.xr2c14_q xdut.xarray.xr2c15_q xdut.xarray.xr3c0_q xdut.xarray.xr3c1_q xdut.xarray.xr3c2_q xdut.xarray.xr3c3_q xdut.xarray.xr3c4_q xdut.xarray.xr3c5_q xdut.xarray.xr3c6_q xdut.xarray.xr3c7_q xdut.xarray.xr3c8_q xdut.xarray.xr3c9_q xdut.xarray.xr3c10_q xdut.xarray.xr3c11_q xdut.xarray.xr3c12_q xdut.xarray.xr3c13_q xdut.xarray.xr3c14_q xdut.xarray.xr3c15_q xdut.xarray.xr4c0_q xdut.xarray.xr4c1_q xdut.xarray.xr4c2_q xdut.xarray.xr4c3_q xdut.xarray.xr4c4_q xdut.xarray.xr4c5_q xdut.xarray.xr4c6_q xdut.xarray.xr4c7_q xdut.xarray.xr4c8_q xdut.xarray.xr4c9_q xdut.xarray.xr4c10_q xdut.xarray.xr4c11_q xdut.xarray.xr4c12_q xdut.xarray.xr4c13_q xdut.xarray.xr4c14_q xdut.xarray.xr4c15_q xdut.xarray.xr5c0_q xdut.xarray.xr5c1_q xdut.xarray.xr5c2_q xdut.xarray.xr5c3_q xdut.xarray.xr5c4_q xdut.xarray.xr5c5_q xdut.xarray.xr5c6_q xdut.xarray.xr5c7_q xdut.xarray.xr5c8_q xdut.xarray.xr5c9_q xdut.xarray.xr5c10_q xdut.xarray.xr5c11_q xdut.xarray.xr5c12_q xdut.xarray.xr5c13_q xdut.xarray.xr5c14_q xdut.xarray.xr5c15_q xdut.xarray.xr6c0_q xdut.xarray.xr6c1_q xdut.xarray.xr6c2_q xdut.xarray.xr6c3_q xdut.xarray.xr6c4_q xdut.xarray.xr6c5_q xdut.xarray.xr6c6_q xdut.xarray.xr6c7_q xdut.xarray.xr6c8_q xdut.xarray.xr6c9_q xdut.xarray.xr6c10_q xdut.xarray.xr6c11_q xdut.xarray.xr6c12_q xdut.xarray.xr6c13_q xdut.xarray.xr6c14_q xdut.xarray.xr6c15_q xdut.xarray.xr7c0_q xdut.xarray.xr7c1_q xdut.xarray.xr7c2_q xdut.xarray.xr7c3_q xdut.xarray.xr7c4_q xdut.xarray.xr7c5_q xdut.xarray.xr7c6_q xdut.xarray.xr7c7_q xdut.xarray.xr7c8_q xdut.xarray.xr7c9_q xdut.xarray.xr7c10_q xdut.xarray.xr7c11_q xdut.xarray.xr7c12_q xdut.xarray.xr7c13_q xdut.xarray.xr7c14_q xdut.xarray.xr7c15_q xdut.xarray.xr8c0_q xdut.xarray.xr8c1_q xdut.xarray.xr8c2_q xdut.xarray.xr8c3_q xdut.xarray.xr8c4_q xdut.xarray.xr8c5_q xdut.xarray.xr8c6_q xdut.xarray.xr8c7_q xdut.xarray.xr8c8_q xdut.xarray.xr8c9_q xdut.xarray.xr8c10_q xdut.xarray.xr8c11_q xdut.xarray.xr8c12_q xdut.xarray.xr8c13_q xdut.xarray.xr8c14_q xdut.xarray.xr8c15_q xdut.xarray.xr9c0_q xdut.xarray.xr9c1_q xdut.xarray.xr9c2_q xdut.xarray.xr9c3_q xdut.xarray.xr9c4_q xdut.xarray.xr9c5_q xdut.xarray.xr9c6_q xdut.xarray.xr9c7_q xdut.xarray.xr9c8_q xdut.xarray.xr9c9_q xdut.xarray.xr9c10_q xdut.xarray.xr9c11_q xdut.xarray.xr9c12_q xdut.xarray.xr9c13_q xdut.xarray.xr9c14_q xdut.xarray.xr9c15_q xdut.xarray.xr10c0_q xdut.xarray.xr10c1_q xdut.xarray.xr10c2_q xdut.xarray.xr10c3_q xdut.xarray.xr10c4_q xdut.xarray.xr10c5_q xdut.xarray.xr10c6_q xdut.xarray.xr10c7_q xdut.xarray.xr10c8_q xdut.xarray.xr10c9_q xdut.xarray.xr10c10_q xdut.xarray.xr10c11_q xdut.xarray.xr10c12_q xdut.xarray.xr10c13_q xdut.xarray.xr10c14_q xdut.xarray.xr10c15_q xdut.xarray.xr11c0_q xdut.xarray.xr11c1_q xdut.xarray.xr11c2_q xdut.xarray.xr11c3_q xdut.xarray.xr11c4_q xdut.xarray.xr11c5_q xdut.xarray.xr11c6_q xdut.xarray.xr11c7_q xdut.xarray.xr11c8_q xdut.xarray.xr11c9_q xdut.xarray.xr11c10_q xdut.xarray.xr11c11_q xdut.xarray.xr11c12_q xdut.xarray.xr11c13_q xdut.xarray.xr11c14_q xdut.xarray.xr11c15_q xdut.xarray.xr12c0_q xdut.xarray.xr12c1_q xdut.xarray.xr12c2_q xdut.xarray.xr12c3_q xdut.xarray.xr12c4_q xdut.xarray.xr12c5_q xdut.xarray.xr12c6_q xdut.xarray.xr12c7_q xdut.xarray.xr12c8_q xdut.xarray.xr12c9_q xdut.xarray.xr12c10_q xdut.xarray.xr12c11_q xdut.xarray.xr12c12_q xdut.xarray.xr12c13_q xdut.xarray.xr12c14_q xdut.xarray.xr12c15_q xdut.xarray.xr13c0_q xdut.xarray.xr13c1_q xdut.xarray.xr13c2_q xdut.xarray.xr13c3_q xdut.xarray.xr13c4_q xdut.xarray.xr13c5_q xdut.xarray.xr13c6_q xdut.xarray.xr13c7_q xdut.xarray.xr13c8_q xdut.xarray.xr13c9_q xdut.xarray.xr13c10_q xdut.xarray.xr13c11_q xdut.xarray.xr13c12_q xdut.xarray.xr13c13_q xdut.xarray.xr13c14_q xdut.xarray.xr13c15_q xdut.xarray.xr14c0_q xdut.xarray.xr14c1_q xdut.xarray.xr14c2_q xdut.xarray.xr14c3_q xdut.xarray.xr14c4_q xdut.xarray.xr14c5_q xdut.xarray.xr14c6_q xdut.xarray.xr14c7_q xdut.xarray.xr14c8_q xdut.xarray.xr14c9_q xdut.xarray.xr14c10_q xdut.xarray.xr14c11_q xdut.xarray.xr14c12_q xdut.xarray.xr14c13_q xdut.xarray.xr14c14_q xdut.xarray.xr14c15_q xdut.xarray.xr15c0_q xdut.xarray.xr15c1_q xdut.xarray.xr15c2_q xdut.xarray.xr15c3_q xdut.xarray.xr15c4_q xdut.xarray.xr15c5_q xdut.xarray.xr15c6_q xdut.xarray.xr15c7_q xdut.xarray.xr15c8_q xdut.xarray.xr15c9_q xdut.xarray.xr15c10_q xdut.xarray.xr15c11_q xdut.xarray.xr15c12_q xdut.xarray.xr15c13_q xdut.xarray.xr15c14_q xdut.xarray.xr15c15_q
tran 1n 1000000192n 0 2000000n uic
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
let t_wake_ns = tq_last * 1e9
let t_first_wlen_ns = twlen * 1e9
let edge_first_wlen = floor(t_first_wlen_ns / 20 + 0.5)
echo wake: retain from 50 ns with VDDA checked from 70 ns and the clock stopped 50000000 cycles to edge 0 at 1000.00009 ms

* print the figures only if every measure found its value
if fails eq 0
  print t_wake_ns t_first_wlen_ns edge_first_wlen vdda_ret_err_mV vdda_wake_err_pct errors
else
  echo error: $&fails measures found nothing so no figure is printed
end
echo figure source: periphery schematic with estimated wire loads, array extracted (C only) and controller routed (kit standard cells, SPEF wiring capacitance to VSS, no wire resistance)
set cpu = `python3 -c "import os; d = '/proc/' + str(os.getppid()); d = d if open(d + '/comm').read().startswith('ngspice') else '/proc/' + open(d + '/stat').read().split(')')[-1].split()[1]; print(round(int(open(d + '/schedstat').read().split()[0]) / 1e9, 2))"`
echo cpu_s = $cpu
.endc
.end
