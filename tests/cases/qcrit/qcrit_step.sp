* sibra qcrit step
* one step of the RC case as sibra.qcrit writes it: q0 and qb1 struck with 18.08 fC, both hold
.include rc_header.spice
.include rc_threshold_cell.spice
vvdda vdda 0 {vdd}
vvss vss 0 0
vwl wl_drive 0 0
vbl bl_drive 0 {vdd}
xp0 bl0 blb0 wl0 vdda vss sibra_bitcell
rwl0 wl0 wl_drive 100
rbl0 bl0 bl_drive 100
rblb0 blb0 bl_drive 100
istrike0 vdda xp0.q pwl(0.000000e+00 0.000000e+00 1.000000e-09 0.000000e+00 1.010000e-09 1.808000e-05 1.020000e-09 3.616000e-05 1.030000e-09 5.424000e-05 1.040000e-09 7.232000e-05 1.050000e-09 9.040000e-05 1.060000e-09 1.084800e-04 1.070000e-09 1.265600e-04 1.080000e-09 1.446400e-04 1.090000e-09 1.627200e-04 1.100000e-09 1.808000e-04 1.110000e-09 1.627200e-04 1.120000e-09 1.446400e-04 1.130000e-09 1.265600e-04 1.140000e-09 1.084800e-04 1.150000e-09 9.040000e-05 1.160000e-09 7.232000e-05 1.170000e-09 5.424000e-05 1.180000e-09 3.616000e-05 1.190000e-09 1.808000e-05 1.200000e-09 0.000000e+00)
xp1 bl1 blb1 wl1 vdda vss sibra_bitcell
rwl1 wl1 wl_drive 100
rbl1 bl1 bl_drive 100
rblb1 blb1 bl_drive 100
istrike1 xp1.qb vss pwl(0.000000e+00 0.000000e+00 1.000000e-09 0.000000e+00 1.010000e-09 1.808000e-05 1.020000e-09 3.616000e-05 1.030000e-09 5.424000e-05 1.040000e-09 7.232000e-05 1.050000e-09 9.040000e-05 1.060000e-09 1.084800e-04 1.070000e-09 1.265600e-04 1.080000e-09 1.446400e-04 1.090000e-09 1.627200e-04 1.100000e-09 1.808000e-04 1.110000e-09 1.627200e-04 1.120000e-09 1.446400e-04 1.130000e-09 1.265600e-04 1.140000e-09 1.084800e-04 1.150000e-09 9.040000e-05 1.160000e-09 7.232000e-05 1.170000e-09 5.424000e-05 1.180000e-09 3.616000e-05 1.190000e-09 1.808000e-05 1.200000e-09 0.000000e+00)
.ic v(xp0.q)=0 v(xp0.qb)={vdd} v(xp1.qb)={vdd} v(xp1.q)=0
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdda) v(xp0.q) v(xp0.qb) v(xp1.qb) v(xp1.q)
tran 10p 1.110000e-08 0 2.000e-10
meas tran p0_mid_a find v(xp0.q) at=6.000000e-09
meas tran p0_end_a find v(xp0.q) at=1.100000e-08
meas tran p0_mid_b find v(xp0.qb) at=6.000000e-09
meas tran p0_end_b find v(xp0.qb) at=1.100000e-08
meas tran p1_mid_a find v(xp1.qb) at=6.000000e-09
meas tran p1_end_a find v(xp1.qb) at=1.100000e-08
meas tran p1_mid_b find v(xp1.q) at=6.000000e-09
meas tran p1_end_b find v(xp1.q) at=1.100000e-08
meas tran rail_v find v(vdda) at=1.100000e-08
echo SIBRA_RUN_COMPLETE
.endc
.end
