SIBRA-64 power bench
* typed out by scripts/type_benches64.py; edit that script, not this deck

* vdd and vret come from the corner that runs this deck. sibra/macro64.py runs it with the
* array that sibra/reduced.py builds from the signed-off netlists in place of the include below.
.include ../build/ctrl/sibra64_ctrl_routed.spice
.include ../build/cells/sibra_inv.spice
.include ../build/cells/sibra_nand2.spice
.include ../build/cells/sibra64_nand3.spice
.include ../build/cells/sibra64_pdrv.spice
.include ../build/cells/sibra64_wldrv.spice
.include ../build/cells/sibra64_wlen.spice
.include ../build/cells/sibra64_sadly.spice
.include ../build/cells/sibra_precharge.spice
.include ../build/cells/sibra64_mux.spice
.include ../build/cells/sibra_sa.spice
.include ../build/cells/sibra64_header.spice
.include ../build/benches/sibra64_array_reduced.sp
.include ../spice/sibra64_rowdec.sp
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
vcs cs_src 0 pwl(0 0 10.2n 0 10.3n {vdd})
rcs cs_src CS 100
vwe we_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 70.2n 0 70.3n {vdd} 90.2n {vdd} 90.3n 0 110.2n 0 110.3n {vdd} 130.2n {vdd} 130.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0 230.2n 0 230.3n {vdd} 250.2n {vdd} 250.3n 0 270.2n 0 270.3n {vdd} 290.2n {vdd} 290.3n 0 310.2n 0 310.3n {vdd} 330.2n {vdd} 330.3n 0)
rwe we_src WE 100
va0 a0_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 30.2n {vdd} 30.3n 0 70.2n 0 70.3n {vdd} 110.2n {vdd} 110.3n 0 150.2n 0 150.3n {vdd} 190.2n {vdd} 190.3n 0 230.2n 0 230.3n {vdd} 270.2n {vdd} 270.3n 0 310.2n 0 310.3n {vdd})
ra0 a0_src A0 100
va1 a1_src 0 pwl(0 0 110.2n 0 110.3n {vdd} 190.2n {vdd} 190.3n 0 270.2n 0 270.3n {vdd})
ra1 a1_src A1 100
va2 a2_src 0 pwl(0 0 190.2n 0 190.3n {vdd})
ra2 a2_src A2 100
va3 a3_src 0 pwl(0 0 10.2n 0 10.3n {vdd})
ra3 a3_src A3 100
va4 a4_src 0 pwl(0 0 10.2n 0 10.3n {vdd})
ra4 a4_src A4 100
va5 a5_src 0 pwl(0 0 10.2n 0 10.3n {vdd})
ra5 a5_src A5 100
va6 a6_src 0 pwl(0 0 10.2n 0 10.3n {vdd})
ra6 a6_src A6 100
va7 a7_src 0 pwl(0 0 10.2n 0 10.3n {vdd})
ra7 a7_src A7 100
va8 a8_src 0 pwl(0 0 10.2n 0 10.3n {vdd})
ra8 a8_src A8 100
vd0 d0_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 110.2n 0 110.3n {vdd} 130.2n {vdd} 130.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0 270.2n 0 270.3n {vdd} 290.2n {vdd} 290.3n 0)
rd0 d0_src D0 100
vd1 d1_src 0 pwl(0 0 70.2n 0 70.3n {vdd} 90.2n {vdd} 90.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 230.2n 0 230.3n {vdd} 250.2n {vdd} 250.3n 0 310.2n 0 310.3n {vdd} 330.2n {vdd} 330.3n 0)
rd1 d1_src D1 100
vd2 d2_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 110.2n 0 110.3n {vdd} 130.2n {vdd} 130.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0 270.2n 0 270.3n {vdd} 290.2n {vdd} 290.3n 0)
rd2 d2_src D2 100
vd3 d3_src 0 pwl(0 0 70.2n 0 70.3n {vdd} 90.2n {vdd} 90.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 230.2n 0 230.3n {vdd} 250.2n {vdd} 250.3n 0 310.2n 0 310.3n {vdd} 330.2n {vdd} 330.3n 0)
rd3 d3_src D3 100
vd4 d4_src 0 pwl(0 0 70.2n 0 70.3n {vdd} 90.2n {vdd} 90.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 230.2n 0 230.3n {vdd} 250.2n {vdd} 250.3n 0 310.2n 0 310.3n {vdd} 330.2n {vdd} 330.3n 0)
rd4 d4_src D4 100
vd5 d5_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 110.2n 0 110.3n {vdd} 130.2n {vdd} 130.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0 270.2n 0 270.3n {vdd} 290.2n {vdd} 290.3n 0)
rd5 d5_src D5 100
vd6 d6_src 0 pwl(0 0 70.2n 0 70.3n {vdd} 90.2n {vdd} 90.3n 0 150.2n 0 150.3n {vdd} 170.2n {vdd} 170.3n 0 230.2n 0 230.3n {vdd} 250.2n {vdd} 250.3n 0 310.2n 0 310.3n {vdd} 330.2n {vdd} 330.3n 0)
rd6 d6_src D6 100
vd7 d7_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 110.2n 0 110.3n {vdd} 130.2n {vdd} 130.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0 270.2n 0 270.3n {vdd} 290.2n {vdd} 290.3n 0)
rd7 d7_src D7 100
vsleep sleep_src 0 pwl(0 0)
rsleep sleep_src SLEEP 100

* initial conditions of the active state
.ic v(xdut.VDDA)={vdd} v(xdut.xheader.gv)=0 v(xdut.xheader.gr)={vdd}

* checkerboard on the whole cells, ones on the loads
.include ../build/benches/sibra64_checkerboard.inc

.control
set num_threads=1
save VDD VRET Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 vdd#branch vret#branch v.xdut.vcontrol#branch v.xdut.vtiming#branch v.xdut.vrow#branch v.xdut.vbitline#branch v.xdut.vcolumn#branch v.xdut.varray#branch
tran 1n 371n 0 5n uic
let vd = v(VDD)[0]
let vh = vd / 2
let errors = 0
let fails = 0
.include ../build/benches/sibra64_power_reads.inc
echo reads checked: 9 of 8 bits
echo power window: 16 cycles, 8 writes and 8 reads
let i_vdd = -1
meas tran i_vdd avg i(vdd) from=50n to=370n
if i_vdd eq -1
  echo measure i_vdd found nothing
  let fails = fails + 1
end
let i_vret = -1
meas tran i_vret avg i(vret) from=50n to=370n
if i_vret eq -1
  echo measure i_vret found nothing
  let fails = fails + 1
end
let p_uW = -1e6 * vd * i_vdd - 1e6 * v(VRET)[0] * i_vret
let i_control = -1
meas tran i_control avg i(v.xdut.vcontrol) from=50n to=370n
if i_control eq -1
  echo measure i_control found nothing
  let fails = fails + 1
end
let p_control_uW = 1e6 * vd * i_control
let i_timing = -1
meas tran i_timing avg i(v.xdut.vtiming) from=50n to=370n
if i_timing eq -1
  echo measure i_timing found nothing
  let fails = fails + 1
end
let p_timing_uW = 1e6 * vd * i_timing
let i_row = -1
meas tran i_row avg i(v.xdut.vrow) from=50n to=370n
if i_row eq -1
  echo measure i_row found nothing
  let fails = fails + 1
end
let p_row_uW = 1e6 * vd * i_row
let i_bitline = -1
meas tran i_bitline avg i(v.xdut.vbitline) from=50n to=370n
if i_bitline eq -1
  echo measure i_bitline found nothing
  let fails = fails + 1
end
let p_bitline_uW = 1e6 * vd * i_bitline
let i_column = -1
meas tran i_column avg i(v.xdut.vcolumn) from=50n to=370n
if i_column eq -1
  echo measure i_column found nothing
  let fails = fails + 1
end
let p_column_uW = 1e6 * vd * i_column
let i_array = -1
meas tran i_array avg i(v.xdut.varray) from=50n to=370n
if i_array eq -1
  echo measure i_array found nothing
  let fails = fails + 1
end
let p_array_uW = 1e6 * vd * i_array
let p_parts_uW = p_control_uW + p_timing_uW + p_row_uW + p_bitline_uW + p_column_uW + p_array_uW

* print the figures only if every measure found its value
if fails eq 0
  echo figures follow
  print errors p_uW p_control_uW p_timing_uW p_row_uW p_bitline_uW p_column_uW p_array_uW p_parts_uW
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
