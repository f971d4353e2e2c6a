SIBRA power-up with VRET before VDD

* vdd and vret come from header.spice, which make power-up writes into the run folder
.include header.spice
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
.include ../build/benches/power_up_cells.sp

* VRET ramps over 10 to 110 ns and stays alone until 400 ns
vret VRET 0 pwl(0 0 10n 0 110n {vret})
vss VSS 0 0
vssa VSSA 0 0

* The VDD regulator is off until 400 ns and ramps to vdd by 500 ns. It can only source current,
* as a regulator does, so a VDD rail that VRET back-powers is not clamped to 0 V by the bench.
vsupply vdd_supply 0 pwl(0 0 400n 0 500n {vdd})
bsupply 0 VDD i = 20 * max(v(vdd_supply) - v(VDD), 0)
rbleed VDD 0 10meg

* macro with its inputs held low through their source resistance, RST_N low throughout
xdut CLK RST_N CS WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VRET VSS VSSA sibra_macro
rclk CLK VSS 100
rrst_n RST_N VSS 100
rcs CS VSS 100
rwe WE VSS 100
ra0 A0 VSS 100
ra1 A1 VSS 100
ra2 A2 VSS 100
ra3 A3 VSS 100
ra4 A4 VSS 100
rd0 D0 VSS 100
rd1 D1 VSS 100
rd2 D2 VSS 100
rd3 D3 VSS 100
rd4 D4 VSS 100
rd5 D5 VSS 100
rd6 D6 VSS 100
rd7 D7 VSS 100
rsleep SLEEP VSS 100
cq0 Q0 VSS 10f
cq1 Q1 VSS 10f
cq2 Q2 VSS 10f
cq3 Q3 VSS 10f
cq4 Q4 VSS 10f
cq5 Q5 VSS 10f
cq6 Q6 VSS 10f
cq7 Q7 VSS 10f
cready READY VSS 10f

.save v(VDD) v(VRET) v(xdut.VDDA) i(vret)

.control
set num_threads=1
tran 0.1n 700n 0 1n uic
let ivret = -i(vret)
let forward = v(VRET) - v(VDD)

* current drawn from VRET, alone and with both rails up
meas tran ivret_peak_a max ivret from=0 to=400n
meas tran ivret_settled_a avg ivret from=330n to=380n
meas tran ivret_turn_on_peak_a max ivret from=400n to=700n
meas tran ivret_both_a avg ivret from=640n to=690n

* rails
meas tran vdd_300ns_v find v(VDD) at=300n
meas tran vdd_backpowered_v find v(VDD) at=380n
meas tran vdd_end_v find v(VDD) at=690n
meas tran vdda_ret_v find v(xdut.VDDA) at=380n
meas tran vdda_end_v find v(xdut.VDDA) at=690n
meas tran vdda_max_v max v(xdut.VDDA)
meas tran vret_end_v find v(VRET) at=690n
meas tran header_forward_max_v max forward from=0 to=400n
echo SIBRA_RUN_COMPLETE
.endc

.end
