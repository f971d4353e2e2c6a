* SIBRA header pair switching the array rail

.include ../build/cells/sibra_header.spice
.include ../build/cells/sibra_bitcell.spice
.include ../spice/sibra_array.sp

* supplies
Vvdd vdd 0 {vdd}
Vvret vret 0 {vret}

* RET through 100 ohm: active, retain from 10 ns, active again from 50 ns
Vret ret_src 0 pwl(0 0 10n 0 10.1n {vdd} 50n {vdd} 50.1n 0)
Rret ret_src ret 100

* header pair
xhdr vdd vret vdda ret 0 sibra_header

* Guess the active state for the operating point, which does not converge at ss, -40 C from zero.
.nodeset v(vdda)={vdd} v(xhdr.gv)=0 v(xhdr.gr)={vdd}

* n-well of the array on VDDA, which the extraction leaves out: 256 tiles of 25 um2 of
* well with their edges
Cwell vdda 0 1.5p

* array
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest vdda 0 sibra_array

* Every wordline starts high with every BL low, so the operating point writes q = 0 into all
* cells instead of leaving them metastable. The wordlines close at 1 ns.
Vwl wl_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Rwl wl_src wl_rest 100
Vwl0 wl0_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0)
Rwl0 wl0_src wl0 100

* bitlines held at VDD through 100 ohm, each with its 25 fF of wire
Vbl bl_src 0 pwl(0 0 1.5n 0 1.6n {vdd})
Vpre pre_src 0 {vdd}
Rbl0 bl_src bl0 100
Rbl1 bl_src bl1 100
Rbl2 bl_src bl2 100
Rbl3 bl_src bl3 100
Rbl4 bl_src bl4 100
Rbl5 bl_src bl5 100
Rbl6 bl_src bl6 100
Rbl7 bl_src bl7 100
Rbl8 bl_src bl8 100
Rbl9 bl_src bl9 100
Rbl10 bl_src bl10 100
Rbl11 bl_src bl11 100
Rbl12 bl_src bl12 100
Rbl13 bl_src bl13 100
Rbl14 bl_src bl14 100
Rbl15 bl_src bl15 100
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

* Write a 1 into the 8 even columns of row 0 from 4 to 6 ns, the current of one word's write
Vwd wd_src 0 pwl(0 {vdd} 3.9n {vdd} 4n 0 6.2n 0 6.3n {vdd})
Rblb0 wd_src blb0 100
Rblb1 pre_src blb1 100
Rblb2 wd_src blb2 100
Rblb3 pre_src blb3 100
Rblb4 wd_src blb4 100
Rblb5 pre_src blb5 100
Rblb6 wd_src blb6 100
Rblb7 pre_src blb7 100
Rblb8 wd_src blb8 100
Rblb9 pre_src blb9 100
Rblb10 wd_src blb10 100
Rblb11 pre_src blb11 100
Rblb12 wd_src blb12 100
Rblb13 pre_src blb13 100
Rblb14 wd_src blb14 100
Rblb15 pre_src blb15 100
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

.control
set num_threads=1
save v(vdd) v(ret) v(vdda) v(xhdr.gv) v(xhdr.gr) v(xarray.xr0c0.q)
tran 0.2n 80n
let failures = 0

* Thresholds. A header counts as on while its gate is below VDD - 0.3 V, under the smallest
* |Vtp| of any corner (0.33 V at ff), so overlap_ns is an upper bound. A header counts as off
* while its gate is above VRET - 0.3 V = 0.5 V, so float_ns is an upper bound too.
let vd = v(vdd)[0]
let on_level = vd - 0.3
let off_level = 0.5
let half = vd / 2
let settled = 0.99 * vd

* check the write of row 0
let q_written = v(xarray.xr0c0.q)[length(v(xarray.xr0c0.q)) - 1]
if q_written < half
  echo error: the write of row 0 did not flip the cell
  let failures = failures + 1
end

* find the RET edges, sentinels first because a failed measure keeps its old value
let t_entry = -1
let t_wake = -1
meas tran t_entry when v(ret)=$&half rise=1
meas tran t_wake when v(ret)=$&half fall=1
if t_entry < 0 or t_wake < 0
  echo error: RET edges not found
  let failures = failures + 1
end

* integrate the time with both gates on
let both_on = (v(xhdr.gv) lt on_level) and (v(xhdr.gr) lt on_level)
let overlap = -1
meas tran overlap integ both_on from=2n to=80n
if overlap < 0
  echo error: overlap measure failed
  let failures = failures + 1
end
let overlap_ns = overlap * 1e9

* time the break at sleep entry and at wake
let gv_up = -1
let gr_down = -1
let gr_up = -1
let gv_down = -1
meas tran gv_up when v(xhdr.gv)=$&off_level rise=1 td=$&t_entry
meas tran gr_down when v(xhdr.gr)=$&off_level fall=1 td=$&t_entry
meas tran gr_up when v(xhdr.gr)=$&off_level rise=1 td=$&t_wake
meas tran gv_down when v(xhdr.gv)=$&off_level fall=1 td=$&t_wake
if gv_up < 0 or gr_down < 0 or gr_up < 0 or gv_down < 0
  echo error: a header gate did not switch
  let failures = failures + 1
end
let float_ns = 1e9 * (gr_down - gv_up)
if gv_down - gr_up > gr_down - gv_up
  let float_ns = 1e9 * (gv_down - gr_up)
end

* take the rail in retention just before wake
let vdda_ret_V = -1
meas tran vdda_ret_V find v(vdda) at=49n
if vdda_ret_V < 0
  echo error: VDDA not found in retention
  let failures = failures + 1
end

* time the settling after wake, to the last rise through 99% of VDD
let t_settled = -1
meas tran t_settled when v(vdda)=$&settled rise=last
let vdda_end = v(vdda)[length(v(vdda)) - 1]
if t_settled < t_wake or vdda_end < settled
  echo error: VDDA did not settle within 1% of VDD after wake
  let failures = failures + 1
end
let settle_ns = 1e9 * (t_settled - t_wake)

* take the IR drop during the write
let vdda_min = -1
meas tran vdda_min min v(vdda) from=3.5n to=8n
if vdda_min < 0
  echo error: VDDA not found during the write
  let failures = failures + 1
end
let ir_drop_mV = 1000 * (vd - vdda_min)

if failures = 0
  echo overlap_ns = $&overlap_ns
  echo float_ns = $&float_ns
  echo settle_ns = $&settle_ns
  echo vdda_ret_V = $&vdda_ret_V
  echo ir_drop_mV = $&ir_drop_mV
  shell python3 -c "import os; s = open('/proc/$$/stat').read().split(); print(chr(10) + 'cpu_s', chr(61), (int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'))"
  echo figure source: schematic
  echo SIBRA_RUN_COMPLETE
end
.endc

.end
