SIBRA-64 power bench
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
vcs cs_src 0 pwl(0 0 10.2n 0 10.3n {vdd})
rcs cs_src CS 100
vwe we_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 70.2n {vdd} 70.3n 0 90.2n 0 90.3n {vdd} 110.2n {vdd} 110.3n 0 130.2n 0 130.3n {vdd} 150.2n {vdd} 150.3n 0 170.2n 0 170.3n {vdd} 190.2n {vdd} 190.3n 0 210.2n 0 210.3n {vdd} 230.2n {vdd} 230.3n 0 250.2n 0 250.3n {vdd} 270.2n {vdd} 270.3n 0 290.2n 0 290.3n {vdd} 310.2n {vdd} 310.3n 0 330.2n 0 330.3n {vdd} 350.2n {vdd} 350.3n 0)
rwe we_src WE 100
va0 a0_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 30.2n {vdd} 30.3n 0 50.2n 0 50.3n {vdd} 70.2n {vdd} 70.3n 0 90.2n 0 90.3n {vdd} 130.2n {vdd} 130.3n 0 150.2n 0 150.3n {vdd} 190.2n {vdd} 190.3n 0 210.2n 0 210.3n {vdd})
ra0 a0_src A0 100
va1 a1_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 130.2n {vdd} 130.3n 0 150.2n 0 150.3n {vdd} 190.2n {vdd} 190.3n 0 210.2n 0 210.3n {vdd} 250.2n {vdd} 250.3n 0 270.2n 0 270.3n {vdd} 310.2n {vdd} 310.3n 0 330.2n 0 330.3n {vdd})
ra1 a1_src A1 100
va2 a2_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 250.2n {vdd} 250.3n 0 270.2n 0 270.3n {vdd} 310.2n {vdd} 310.3n 0 330.2n 0 330.3n {vdd})
ra2 a2_src A2 100
va3 a3_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 70.2n 0 70.3n {vdd} 90.2n {vdd} 90.3n 0 130.2n 0 130.3n {vdd} 150.2n {vdd} 150.3n 0 170.2n 0 170.3n {vdd} 290.2n {vdd} 290.3n 0 310.2n 0 310.3n {vdd} 330.2n {vdd} 330.3n 0)
ra3 a3_src A3 100
va4 a4_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 70.2n 0 70.3n {vdd} 110.2n {vdd} 110.3n 0 130.2n 0 130.3n {vdd} 210.2n {vdd} 210.3n 0 230.2n 0 230.3n {vdd} 270.2n {vdd} 270.3n 0 290.2n 0 290.3n {vdd} 330.2n {vdd} 330.3n 0 350.2n 0 350.3n {vdd})
ra4 a4_src A4 100
va5 a5_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 70.2n 0 70.3n {vdd} 110.2n {vdd} 110.3n 0 130.2n 0 130.3n {vdd} 210.2n {vdd} 210.3n 0 230.2n 0 230.3n {vdd} 270.2n {vdd} 270.3n 0 290.2n 0 290.3n {vdd} 330.2n {vdd} 330.3n 0 350.2n 0 350.3n {vdd})
ra5 a5_src A5 100
va6 a6_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 70.2n 0 70.3n {vdd} 110.2n {vdd} 110.3n 0 130.2n 0 130.3n {vdd} 210.2n {vdd} 210.3n 0 230.2n 0 230.3n {vdd} 270.2n {vdd} 270.3n 0 290.2n 0 290.3n {vdd} 330.2n {vdd} 330.3n 0 350.2n 0 350.3n {vdd})
ra6 a6_src A6 100
va7 a7_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 70.2n 0 70.3n {vdd} 110.2n {vdd} 110.3n 0 130.2n 0 130.3n {vdd} 210.2n {vdd} 210.3n 0 230.2n 0 230.3n {vdd} 270.2n {vdd} 270.3n 0 290.2n 0 290.3n {vdd} 330.2n {vdd} 330.3n 0 350.2n 0 350.3n {vdd})
ra7 a7_src A7 100
va8 a8_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 70.2n 0 70.3n {vdd} 110.2n {vdd} 110.3n 0 130.2n 0 130.3n {vdd} 170.2n {vdd} 170.3n 0 190.2n 0 190.3n {vdd} 210.2n {vdd} 210.3n 0 250.2n 0 250.3n {vdd} 270.2n {vdd} 270.3n 0 290.2n 0 290.3n {vdd} 330.2n {vdd} 330.3n 0 350.2n 0 350.3n {vdd})
ra8 a8_src A8 100
vd0 d0_src 0 pwl(0 0 50.2n 0 50.3n {vdd} 70.2n {vdd} 70.3n 0 130.2n 0 130.3n {vdd} 150.2n {vdd} 150.3n 0 210.2n 0 210.3n {vdd} 230.2n {vdd} 230.3n 0 290.2n 0 290.3n {vdd} 310.2n {vdd} 310.3n 0)
rd0 d0_src D0 100
vd1 d1_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 110.2n {vdd} 110.3n 0 170.2n 0 170.3n {vdd} 190.2n {vdd} 190.3n 0 250.2n 0 250.3n {vdd} 270.2n {vdd} 270.3n 0 330.2n 0 330.3n {vdd} 350.2n {vdd} 350.3n 0)
rd1 d1_src D1 100
vd2 d2_src 0 pwl(0 0 50.2n 0 50.3n {vdd} 70.2n {vdd} 70.3n 0 130.2n 0 130.3n {vdd} 150.2n {vdd} 150.3n 0 210.2n 0 210.3n {vdd} 230.2n {vdd} 230.3n 0 290.2n 0 290.3n {vdd} 310.2n {vdd} 310.3n 0)
rd2 d2_src D2 100
vd3 d3_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 110.2n {vdd} 110.3n 0 170.2n 0 170.3n {vdd} 190.2n {vdd} 190.3n 0 250.2n 0 250.3n {vdd} 270.2n {vdd} 270.3n 0 330.2n 0 330.3n {vdd} 350.2n {vdd} 350.3n 0)
rd3 d3_src D3 100
vd4 d4_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 110.2n {vdd} 110.3n 0 170.2n 0 170.3n {vdd} 190.2n {vdd} 190.3n 0 250.2n 0 250.3n {vdd} 270.2n {vdd} 270.3n 0 330.2n 0 330.3n {vdd} 350.2n {vdd} 350.3n 0)
rd4 d4_src D4 100
vd5 d5_src 0 pwl(0 0 50.2n 0 50.3n {vdd} 70.2n {vdd} 70.3n 0 130.2n 0 130.3n {vdd} 150.2n {vdd} 150.3n 0 210.2n 0 210.3n {vdd} 230.2n {vdd} 230.3n 0 290.2n 0 290.3n {vdd} 310.2n {vdd} 310.3n 0)
rd5 d5_src D5 100
vd6 d6_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 50.2n {vdd} 50.3n 0 90.2n 0 90.3n {vdd} 110.2n {vdd} 110.3n 0 170.2n 0 170.3n {vdd} 190.2n {vdd} 190.3n 0 250.2n 0 250.3n {vdd} 270.2n {vdd} 270.3n 0 330.2n 0 330.3n {vdd} 350.2n {vdd} 350.3n 0)
rd6 d6_src D6 100
vd7 d7_src 0 pwl(0 0 50.2n 0 50.3n {vdd} 70.2n {vdd} 70.3n 0 130.2n 0 130.3n {vdd} 150.2n {vdd} 150.3n 0 210.2n 0 210.3n {vdd} 230.2n {vdd} 230.3n 0 290.2n 0 290.3n {vdd} 310.2n {vdd} 310.3n 0)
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
tran 1n 391n 0 1n uic
let vd = v(VDD)[0]
let vh = vd / 2
let errors = 0
let fails = 0
.include ../build/benches/sibra64_power_reads.inc
echo reads checked: 9 of 8 bits
echo power window: 16 cycles, 8 writes and 8 reads, the row moving at 16 of them and the column select at 11
let i_vdd = -1
meas tran i_vdd avg i(vdd) from=70n to=390n
if i_vdd eq -1
  echo measure i_vdd found nothing
  let fails = fails + 1
end
let i_vret = -1
meas tran i_vret avg i(vret) from=70n to=390n
if i_vret eq -1
  echo measure i_vret found nothing
  let fails = fails + 1
end
let p_uW = -1e6 * vd * i_vdd - 1e6 * v(VRET)[0] * i_vret
let i_control = -1
meas tran i_control avg i(v.xdut.vcontrol) from=70n to=390n
if i_control eq -1
  echo measure i_control found nothing
  let fails = fails + 1
end
let p_control_uW = 1e6 * vd * i_control
let i_timing = -1
meas tran i_timing avg i(v.xdut.vtiming) from=70n to=390n
if i_timing eq -1
  echo measure i_timing found nothing
  let fails = fails + 1
end
let p_timing_uW = 1e6 * vd * i_timing
let i_row = -1
meas tran i_row avg i(v.xdut.vrow) from=70n to=390n
if i_row eq -1
  echo measure i_row found nothing
  let fails = fails + 1
end
let p_row_uW = 1e6 * vd * i_row
let i_bitline = -1
meas tran i_bitline avg i(v.xdut.vbitline) from=70n to=390n
if i_bitline eq -1
  echo measure i_bitline found nothing
  let fails = fails + 1
end
let p_bitline_uW = 1e6 * vd * i_bitline
let i_column = -1
meas tran i_column avg i(v.xdut.vcolumn) from=70n to=390n
if i_column eq -1
  echo measure i_column found nothing
  let fails = fails + 1
end
let p_column_uW = 1e6 * vd * i_column
let i_array = -1
meas tran i_array avg i(v.xdut.varray) from=70n to=390n
if i_array eq -1
  echo measure i_array found nothing
  let fails = fails + 1
end
let p_array_uW = 1e6 * vd * i_array
let p_parts_uW = p_control_uW + p_timing_uW + p_row_uW + p_bitline_uW + p_column_uW + p_array_uW
let q_vdd3 = -1
meas tran q_vdd3 integ i(vdd) from=70n to=90n
if q_vdd3 eq -1
  echo measure q_vdd3 found nothing
  let fails = fails + 1
end
let q_vret3 = -1
meas tran q_vret3 integ i(vret) from=70n to=90n
if q_vret3 eq -1
  echo measure q_vret3 found nothing
  let fails = fails + 1
end
let e3 = -vd * q_vdd3 - v(VRET)[0] * q_vret3
let q_vdd4 = -1
meas tran q_vdd4 integ i(vdd) from=90n to=110n
if q_vdd4 eq -1
  echo measure q_vdd4 found nothing
  let fails = fails + 1
end
let q_vret4 = -1
meas tran q_vret4 integ i(vret) from=90n to=110n
if q_vret4 eq -1
  echo measure q_vret4 found nothing
  let fails = fails + 1
end
let e4 = -vd * q_vdd4 - v(VRET)[0] * q_vret4
let q_vdd5 = -1
meas tran q_vdd5 integ i(vdd) from=110n to=130n
if q_vdd5 eq -1
  echo measure q_vdd5 found nothing
  let fails = fails + 1
end
let q_vret5 = -1
meas tran q_vret5 integ i(vret) from=110n to=130n
if q_vret5 eq -1
  echo measure q_vret5 found nothing
  let fails = fails + 1
end
let e5 = -vd * q_vdd5 - v(VRET)[0] * q_vret5
let q_vdd6 = -1
meas tran q_vdd6 integ i(vdd) from=130n to=150n
if q_vdd6 eq -1
  echo measure q_vdd6 found nothing
  let fails = fails + 1
end
let q_vret6 = -1
meas tran q_vret6 integ i(vret) from=130n to=150n
if q_vret6 eq -1
  echo measure q_vret6 found nothing
  let fails = fails + 1
end
let e6 = -vd * q_vdd6 - v(VRET)[0] * q_vret6
let q_vdd7 = -1
meas tran q_vdd7 integ i(vdd) from=150n to=170n
if q_vdd7 eq -1
  echo measure q_vdd7 found nothing
  let fails = fails + 1
end
let q_vret7 = -1
meas tran q_vret7 integ i(vret) from=150n to=170n
if q_vret7 eq -1
  echo measure q_vret7 found nothing
  let fails = fails + 1
end
let e7 = -vd * q_vdd7 - v(VRET)[0] * q_vret7
let q_vdd8 = -1
meas tran q_vdd8 integ i(vdd) from=170n to=190n
if q_vdd8 eq -1
  echo measure q_vdd8 found nothing
  let fails = fails + 1
end
let q_vret8 = -1
meas tran q_vret8 integ i(vret) from=170n to=190n
if q_vret8 eq -1
  echo measure q_vret8 found nothing
  let fails = fails + 1
end
let e8 = -vd * q_vdd8 - v(VRET)[0] * q_vret8
let q_vdd9 = -1
meas tran q_vdd9 integ i(vdd) from=190n to=210n
if q_vdd9 eq -1
  echo measure q_vdd9 found nothing
  let fails = fails + 1
end
let q_vret9 = -1
meas tran q_vret9 integ i(vret) from=190n to=210n
if q_vret9 eq -1
  echo measure q_vret9 found nothing
  let fails = fails + 1
end
let e9 = -vd * q_vdd9 - v(VRET)[0] * q_vret9
let q_vdd10 = -1
meas tran q_vdd10 integ i(vdd) from=210n to=230n
if q_vdd10 eq -1
  echo measure q_vdd10 found nothing
  let fails = fails + 1
end
let q_vret10 = -1
meas tran q_vret10 integ i(vret) from=210n to=230n
if q_vret10 eq -1
  echo measure q_vret10 found nothing
  let fails = fails + 1
end
let e10 = -vd * q_vdd10 - v(VRET)[0] * q_vret10
let q_vdd11 = -1
meas tran q_vdd11 integ i(vdd) from=230n to=250n
if q_vdd11 eq -1
  echo measure q_vdd11 found nothing
  let fails = fails + 1
end
let q_vret11 = -1
meas tran q_vret11 integ i(vret) from=230n to=250n
if q_vret11 eq -1
  echo measure q_vret11 found nothing
  let fails = fails + 1
end
let e11 = -vd * q_vdd11 - v(VRET)[0] * q_vret11
let q_vdd12 = -1
meas tran q_vdd12 integ i(vdd) from=250n to=270n
if q_vdd12 eq -1
  echo measure q_vdd12 found nothing
  let fails = fails + 1
end
let q_vret12 = -1
meas tran q_vret12 integ i(vret) from=250n to=270n
if q_vret12 eq -1
  echo measure q_vret12 found nothing
  let fails = fails + 1
end
let e12 = -vd * q_vdd12 - v(VRET)[0] * q_vret12
let q_vdd13 = -1
meas tran q_vdd13 integ i(vdd) from=270n to=290n
if q_vdd13 eq -1
  echo measure q_vdd13 found nothing
  let fails = fails + 1
end
let q_vret13 = -1
meas tran q_vret13 integ i(vret) from=270n to=290n
if q_vret13 eq -1
  echo measure q_vret13 found nothing
  let fails = fails + 1
end
let e13 = -vd * q_vdd13 - v(VRET)[0] * q_vret13
let q_vdd14 = -1
meas tran q_vdd14 integ i(vdd) from=290n to=310n
if q_vdd14 eq -1
  echo measure q_vdd14 found nothing
  let fails = fails + 1
end
let q_vret14 = -1
meas tran q_vret14 integ i(vret) from=290n to=310n
if q_vret14 eq -1
  echo measure q_vret14 found nothing
  let fails = fails + 1
end
let e14 = -vd * q_vdd14 - v(VRET)[0] * q_vret14
let q_vdd15 = -1
meas tran q_vdd15 integ i(vdd) from=310n to=330n
if q_vdd15 eq -1
  echo measure q_vdd15 found nothing
  let fails = fails + 1
end
let q_vret15 = -1
meas tran q_vret15 integ i(vret) from=310n to=330n
if q_vret15 eq -1
  echo measure q_vret15 found nothing
  let fails = fails + 1
end
let e15 = -vd * q_vdd15 - v(VRET)[0] * q_vret15
let q_vdd16 = -1
meas tran q_vdd16 integ i(vdd) from=330n to=350n
if q_vdd16 eq -1
  echo measure q_vdd16 found nothing
  let fails = fails + 1
end
let q_vret16 = -1
meas tran q_vret16 integ i(vret) from=330n to=350n
if q_vret16 eq -1
  echo measure q_vret16 found nothing
  let fails = fails + 1
end
let e16 = -vd * q_vdd16 - v(VRET)[0] * q_vret16
let q_vdd17 = -1
meas tran q_vdd17 integ i(vdd) from=350n to=370n
if q_vdd17 eq -1
  echo measure q_vdd17 found nothing
  let fails = fails + 1
end
let q_vret17 = -1
meas tran q_vret17 integ i(vret) from=350n to=370n
if q_vret17 eq -1
  echo measure q_vret17 found nothing
  let fails = fails + 1
end
let e17 = -vd * q_vdd17 - v(VRET)[0] * q_vret17
let q_vdd18 = -1
meas tran q_vdd18 integ i(vdd) from=370n to=390n
if q_vdd18 eq -1
  echo measure q_vdd18 found nothing
  let fails = fails + 1
end
let q_vret18 = -1
meas tran q_vret18 integ i(vret) from=370n to=390n
if q_vret18 eq -1
  echo measure q_vret18 found nothing
  let fails = fails + 1
end
let e18 = -vd * q_vdd18 - v(VRET)[0] * q_vret18
let e_write_pJ = 1e12 * (e3 + e5 + e7 + e9 + e11 + e13 + e15 + e17) / 8
let e_read_pJ = 1e12 * (e4 + e6 + e8 + e10 + e12 + e14 + e16 + e18) / 8

* print the figures only if every measure found its value
if fails eq 0
  echo figures follow
  print errors p_uW p_control_uW p_timing_uW p_row_uW p_bitline_uW p_column_uW p_array_uW p_parts_uW e_write_pJ e_read_pJ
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
