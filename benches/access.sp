SIBRA read access bench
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
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
rclk clk_src CLK 100
vrst_n rst_n_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst_n rst_n_src RST_N 100
vcs cs_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 170.2n {vdd} 170.3n 0)
rcs cs_src CS 100
vwe we_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 130.2n {vdd} 130.3n 0)
rwe we_src WE 100
va0 a0_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 30.2n {vdd} 30.3n 0 70.2n 0 70.3n {vdd} 110.2n {vdd} 110.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0)
ra0 a0_src A0 100
va1 a1_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 170.2n {vdd} 170.3n 0)
ra1 a1_src A1 100
va2 a2_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 170.2n {vdd} 170.3n 0)
ra2 a2_src A2 100
va3 a3_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 170.2n {vdd} 170.3n 0)
ra3 a3_src A3 100
va4 a4_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 170.2n {vdd} 170.3n 0)
ra4 a4_src A4 100
vd0 d0_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 110.2n {vdd} 110.3n 0)
rd0 d0_src D0 100
vd1 d1_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 110.2n {vdd} 110.3n 0)
rd1 d1_src D1 100
vd2 d2_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 110.2n {vdd} 110.3n 0)
rd2 d2_src D2 100
vd3 d3_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 110.2n {vdd} 110.3n 0)
rd3 d3_src D3 100
vd4 d4_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 110.2n {vdd} 110.3n 0)
rd4 d4_src D4 100
vd5 d5_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 110.2n {vdd} 110.3n 0)
rd5 d5_src D5 100
vd6 d6_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 110.2n {vdd} 110.3n 0)
rd6 d6_src D6 100
vd7 d7_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 110.2n {vdd} 110.3n 0)
rd7 d7_src D7 100
vsleep sleep_src 0 pwl(0 0)
rsleep sleep_src SLEEP 100

* initial conditions of the active state
.ic v(xdut.VDDA)={vdd} v(xdut.xheader.gv)=0 v(xdut.xheader.gr)={vdd}

* checkerboard preloaded
.include ../build/benches/checkerboard.inc

.options reltol=1e-4

.control
set num_threads=1
save CLK VDD xdut.PRE_N xdut.VDDA xdut.WL15 xdut.EN xdut.WLEN xdut.xdec.db0 xdut.xdec.db3 xdut.xdec.pa0 xdut.xdec.pa3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 xdut.BL15 xdut.BLB15 xdut.xslice7.DL xdut.xslice7.DLB xdut.SAE
tran 0.5n 212n 0 0.5n uic
let vd = v(VDD)[0]
let vh = vd / 2
let errors = 0
let fails = 0
.include ../build/benches/access_times.inc
.include ../build/benches/access_reads.inc
let t_access_ns = t_access * 1e9

* keep the waves of the read path for the datasheet's read plot
wrdata access_wave.txt v(CLK) v(xdut.WLEN) v(xdut.WL15) v(xdut.BL15) v(xdut.BLB15) v(xdut.xslice7.DL) v(xdut.xslice7.DLB) v(xdut.SAE) v(Q7)

* print the figures only if every measure found its value
if fails eq 0
  print t_access_ns t_pre_gap_ps vdda_write_drop_mV t_wlen_margin_ps wlen_idle_peak_mV errors
else
  echo error: $&fails measures found nothing so no figure is printed
end
echo figure source: periphery schematic with estimated wire loads, array extracted (C only) and controller routed (kit standard cells, SPEF wiring capacitance to VSS, no wire resistance)
set cpu = `python3 -c "import os; d = '/proc/' + str(os.getppid()); d = d if open(d + '/comm').read().startswith('ngspice') else '/proc/' + open(d + '/stat').read().split(')')[-1].split()[1]; print(round(int(open(d + '/schedstat').read().split()[0]) / 1e9, 2))"`
echo cpu_s = $cpu
.endc
.end
