SIBRA retention leakage bench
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
vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
rclk clk_src CLK 100
vrst_n rst_n_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst_n rst_n_src RST_N 100
vcs cs_src 0 pwl(0 0)
rcs cs_src CS 100
vwe we_src 0 pwl(0 0)
rwe we_src WE 100
va0 a0_src 0 pwl(0 0)
ra0 a0_src A0 100
va1 a1_src 0 pwl(0 0)
ra1 a1_src A1 100
va2 a2_src 0 pwl(0 0)
ra2 a2_src A2 100
va3 a3_src 0 pwl(0 0)
ra3 a3_src A3 100
va4 a4_src 0 pwl(0 0)
ra4 a4_src A4 100
vd0 d0_src 0 pwl(0 0)
rd0 d0_src D0 100
vd1 d1_src 0 pwl(0 0)
rd1 d1_src D1 100
vd2 d2_src 0 pwl(0 0)
rd2 d2_src D2 100
vd3 d3_src 0 pwl(0 0)
rd3 d3_src D3 100
vd4 d4_src 0 pwl(0 0)
rd4 d4_src D4 100
vd5 d5_src 0 pwl(0 0)
rd5 d5_src D5 100
vd6 d6_src 0 pwl(0 0)
rd6 d6_src D6 100
vd7 d7_src 0 pwl(0 0)
rd7 d7_src D7 100
vsleep sleep_src 0 pwl(0 0 10.2n 0 10.3n {vdd})
rsleep sleep_src SLEEP 100

* initial conditions of the active state
.ic v(xdut.VDDA)={vdd} v(xdut.xheader.gv)=0 v(xdut.xheader.gr)={vdd}

* checkerboard preloaded
.include ../build/benches/checkerboard.inc

* bitlines and data lines floating from the last precharge

.control
set num_threads=1
save VDD VRET vdd#branch vret#branch vssa#branch xdut.VDDA xdut.BL0 xdut.BL1 xdut.BL2 xdut.BL3 xdut.BL4 xdut.BL5 xdut.BL6 xdut.BL7 xdut.BL8 xdut.BL9 xdut.BL10 xdut.BL11 xdut.BL12 xdut.BL13 xdut.BL14 xdut.BL15 xdut.BLB0 xdut.BLB1 xdut.BLB2 xdut.BLB3 xdut.BLB4 xdut.BLB5 xdut.BLB6 xdut.BLB7 xdut.BLB8 xdut.BLB9 xdut.BLB10 xdut.BLB11 xdut.BLB12 xdut.BLB13 xdut.BLB14 xdut.BLB15 xdut.xslice0.DL xdut.xslice0.DLB xdut.xslice1.DL xdut.xslice1.DLB xdut.xslice2.DL xdut.xslice2.DLB xdut.xslice3.DL xdut.xslice3.DLB xdut.xslice4.DL xdut.xslice4.DLB xdut.xslice5.DL xdut.xslice5.DLB xdut.xslice6.DL xdut.xslice6.DLB xdut.xslice7.DL xdut.xslice7.DLB xdut.xarray.xr0c0_q xdut.xarray.xr0c1_q xdut.xarray.xr0c2_q xdut.xarray.xr0c3_q xdut.xarray.xr0c4_q xdut.xarray.xr0c5_q xdut.xarray.xr0c6_q xdut.xarray.xr0c7_q xdut.xarray.xr0c8_q xdut.xarray.xr0c9_q xdut.xarray.xr0c10_q xdut.xarray.xr0c11_q xdut.xarray.xr0c12_q xdut.xarray.xr0c13_q xdut.xarray.xr0c14_q xdut.xarray.xr0c15_q xdut.xarray.xr1c0_q xdut.xarray.xr1c1_q xdut.xarray.xr1c2_q xdut.xarray.xr1c3_q xdut.xarray.xr1c4_q xdut.xarray.xr1c5_q xdut.xarray.xr1c6_q xdut.xarray.xr1c7_q xdut.xarray.xr1c8_q xdut.xarray.xr1c9_q xdut.xarray.xr1c10_q xdut.xarray.xr1c11_q xdut.xarray.xr1c12_q xdut.xarray.xr1c13_q xdut.xarray.xr1c14_q xdut.xarray.xr1c15_q xdut.xarray.xr2c0_q xdut.xarray.xr2c1_q xdut.xarray.xr2c2_q xdut.xarray.xr2c3_q xdut.xarray.xr2c4_q xdut.xarray.xr2c5_q xdut.xarray.xr2c6_q xdut.xarray.xr2c7_q xdut.xarray.xr2c8_q xdut.xarray.xr2c9_q xdut.xarray.xr2c10_q xdut.xarray.xr2c11_q xdut.xarray.xr2c12_q xdut.xarray.xr2c13_q xdut.xarray.xr2c14_q xdut.xarray.xr2c15_q xdut.xarray.xr3c0_q xdut.xarray.xr3c1_q xdut.xarray.xr3c2_q xdut.xarray.xr3c3_q xdut.xarray.xr3c4_q xdut.xarray.xr3c5_q xdut.xarray.xr3c6_q xdut.xarray.xr3c7_q xdut.xarray.xr3c8_q xdut.xarray.xr3c9_q xdut.xarray.xr3c10_q xdut.xarray.xr3c11_q xdut.xarray.xr3c12_q xdut.xarray.xr3c13_q xdut.xarray.xr3c14_q xdut.xarray.xr3c15_q xdut.xarray.xr4c0_q xdut.xarray.xr4c1_q xdut.xarray.xr4c2_q xdut.xarray.xr4c3_q xdut.xarray.xr4c4_q xdut.xarray.xr4c5_q xdut.xarray.xr4c6_q xdut.xarray.xr4c7_q xdut.xarray.xr4c8_q xdut.xarray.xr4c9_q xdut.xarray.xr4c10_q xdut.xarray.xr4c11_q xdut.xarray.xr4c12_q xdut.xarray.xr4c13_q xdut.xarray.xr4c14_q xdut.xarray.xr4c15_q xdut.xarray.xr5c0_q xdut.xarray.xr5c1_q xdut.xarray.xr5c2_q xdut.xarray.xr5c3_q xdut.xarray.xr5c4_q xdut.xarray.xr5c5_q xdut.xarray.xr5c6_q xdut.xarray.xr5c7_q xdut.xarray.xr5c8_q xdut.xarray.xr5c9_q xdut.xarray.xr5c10_q xdut.xarray.xr5c11_q xdut.xarray.xr5c12_q xdut.xarray.xr5c13_q xdut.xarray.xr5c14_q xdut.xarray.xr5c15_q xdut.xarray.xr6c0_q xdut.xarray.xr6c1_q xdut.xarray.xr6c2_q xdut.xarray.xr6c3_q xdut.xarray.xr6c4_q xdut.xarray.xr6c5_q xdut.xarray.xr6c6_q xdut.xarray.xr6c7_q xdut.xarray.xr6c8_q xdut.xarray.xr6c9_q xdut.xarray.xr6c10_q xdut.xarray.xr6c11_q xdut.xarray.xr6c12_q xdut.xarray.xr6c13_q xdut.xarray.xr6c14_q xdut.xarray.xr6c15_q xdut.xarray.xr7c0_q xdut.xarray.xr7c1_q xdut.xarray.xr7c2_q xdut.xarray.xr7c3_q xdut.xarray.xr7c4_q xdut.xarray.xr7c5_q xdut.xarray.xr7c6_q xdut.xarray.xr7c7_q xdut.xarray.xr7c8_q xdut.xarray.xr7c9_q xdut.xarray.xr7c10_q xdut.xarray.xr7c11_q xdut.xarray.xr7c12_q xdut.xarray.xr7c13_q xdut.xarray.xr7c14_q xdut.xarray.xr7c15_q xdut.xarray.xr8c0_q xdut.xarray.xr8c1_q xdut.xarray.xr8c2_q xdut.xarray.xr8c3_q xdut.xarray.xr8c4_q xdut.xarray.xr8c5_q xdut.xarray.xr8c6_q xdut.xarray.xr8c7_q xdut.xarray.xr8c8_q xdut.xarray.xr8c9_q xdut.xarray.xr8c10_q xdut.xarray.xr8c11_q xdut.xarray.xr8c12_q xdut.xarray.xr8c13_q xdut.xarray.xr8c14_q xdut.xarray.xr8c15_q xdut.xarray.xr9c0_q xdut.xarray.xr9c1_q xdut.xarray.xr9c2_q xdut.xarray.xr9c3_q xdut.xarray.xr9c4_q xdut.xarray.xr9c5_q xdut.xarray.xr9c6_q xdut.xarray.xr9c7_q xdut.xarray.xr9c8_q xdut.xarray.xr9c9_q xdut.xarray.xr9c10_q xdut.xarray.xr9c11_q xdut.xarray.xr9c12_q xdut.xarray.xr9c13_q xdut.xarray.xr9c14_q xdut.xarray.xr9c15_q xdut.xarray.xr10c0_q xdut.xarray.xr10c1_q xdut.xarray.xr10c2_q xdut.xarray.xr10c3_q xdut.xarray.xr10c4_q xdut.xarray.xr10c5_q xdut.xarray.xr10c6_q xdut.xarray.xr10c7_q xdut.xarray.xr10c8_q xdut.xarray.xr10c9_q xdut.xarray.xr10c10_q xdut.xarray.xr10c11_q xdut.xarray.xr10c12_q xdut.xarray.xr10c13_q xdut.xarray.xr10c14_q xdut.xarray.xr10c15_q xdut.xarray.xr11c0_q xdut.xarray.xr11c1_q xdut.xarray.xr11c2_q xdut.xarray.xr11c3_q xdut.xarray.xr11c4_q xdut.xarray.xr11c5_q xdut.xarray.xr11c6_q xdut.xarray.xr11c7_q xdut.xarray.xr11c8_q xdut.xarray.xr11c9_q xdut.xarray.xr11c10_q xdut.xarray.xr11c11_q xdut.xarray.xr11c12_q xdut.xarray.xr11c13_q xdut.xarray.xr11c14_q xdut.xarray.xr11c15_q xdut.xarray.xr12c0_q xdut.xarray.xr12c1_q xdut.xarray.xr12c2_q xdut.xarray.xr12c3_q xdut.xarray.xr12c4_q xdut.xarray.xr12c5_q xdut.xarray.xr12c6_q xdut.xarray.xr12c7_q xdut.xarray.xr12c8_q xdut.xarray.xr12c9_q xdut.xarray.xr12c10_q xdut.xarray.xr12c11_q xdut.xarray.xr12c12_q xdut.xarray.xr12c13_q xdut.xarray.xr12c14_q xdut.xarray.xr12c15_q xdut.xarray.xr13c0_q xdut.xarray.xr13c1_q xdut.xarray.xr13c2_q xdut.xarray.xr13c3_q xdut.xarray.xr13c4_q xdut.xarray.xr13c5_q xdut.xarray.xr13c6_q xdut.xarray.xr13c7_q xdut.xarray.xr13c8_q xdut.xarray.xr13c9_q xdut.xarray.xr13c10_q xdut.xarray.xr13c11_q xdut.xarray.xr13c12_q xdut.xarray.xr13c13_q xdut.xarray.xr13c14_q xdut.xarray.xr13c15_q xdut.xarray.xr14c0_q xdut.xarray.xr14c1_q xdut.xarray.xr14c2_q xdut.xarray.xr14c3_q xdut.xarray.xr14c4_q xdut.xarray.xr14c5_q xdut.xarray.xr14c6_q xdut.xarray.xr14c7_q xdut.xarray.xr14c8_q xdut.xarray.xr14c9_q xdut.xarray.xr14c10_q xdut.xarray.xr14c11_q xdut.xarray.xr14c12_q xdut.xarray.xr14c13_q xdut.xarray.xr14c14_q xdut.xarray.xr14c15_q xdut.xarray.xr15c0_q xdut.xarray.xr15c1_q xdut.xarray.xr15c2_q xdut.xarray.xr15c3_q xdut.xarray.xr15c4_q xdut.xarray.xr15c5_q xdut.xarray.xr15c6_q xdut.xarray.xr15c7_q xdut.xarray.xr15c8_q xdut.xarray.xr15c9_q xdut.xarray.xr15c10_q xdut.xarray.xr15c11_q xdut.xarray.xr15c12_q xdut.xarray.xr15c13_q xdut.xarray.xr15c14_q xdut.xarray.xr15c15_q
tran 1n 1000000030n 0 2000000n uic
let vd = v(VDD)[0]
let vh = vd / 2
let errors = 0
let fails = 0
.include ../build/benches/leak_levels.inc
.include ../build/benches/leak_cells.inc
let i_vdd_nA = -1e9 * i_vdd
let i_vret_nA = -1e9 * i_vret
let i_array_nA = 1e9 * i_vss
let bl_drift_mV = 1000 * bl_drift
let dl_drift_mV = 1000 * dl_drift
echo leak: retain from 30 ns with currents and drifts taken over the last 100 of 1000 ms
if bl_drift_mV lt 1 and dl_drift_mV lt 1
  echo leak: bitlines and data lines settled (under 1 mV of drift)
else
  echo leak: bitlines or data lines still moving at the end of the sleep
end

* print the figures only if every measure found its value
if fails eq 0
  print i_array_nA i_vdd_nA i_vret_nA vdda bl_low bl_high bl_drift_mV dl_low dl_high dl_drift_mV errors
else
  echo error: $&fails measures found nothing so no figure is printed
end
echo figure source: periphery schematic with estimated wire loads, array extracted (C only) and controller routed (kit standard cells, SPEF wiring capacitance to VSS, no wire resistance)
set cpu = `python3 -c "import os; d = '/proc/' + str(os.getppid()); d = d if open(d + '/comm').read().startswith('ngspice') else '/proc/' + open(d + '/stat').read().split(')')[-1].split()[1]; print(round(int(open(d + '/schedstat').read().split()[0]) / 1e9, 2))"`
echo cpu_s = $cpu
.endc
.end
