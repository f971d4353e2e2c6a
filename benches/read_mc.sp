* SIBRA column slice read

* Two benches run this deck: read_mc with the mismatch samples of its rows and column at the
* nominal point. vdd comes from the row (1.08 V for both).

.include ../build/cells/sibra_bitcell.spice
.include ../build/cells/sibra_inv.spice
.include ../build/cells/sibra_nand2.spice
.include ../build/cells/sibra_wldrv.spice
.include ../build/cells/sibra_wlen.spice
.include ../build/cells/sibra_precharge.spice
.include ../build/cells/sibra_wdrv_mux.spice
.include ../build/cells/sibra_sa.spice
.include ../build/cells/sibra_sadly.spice
.include ../spice/sibra_colio.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock and registered inputs, launched 0.1 ns after each rising edge
vclk clk_src vss pulse(0 {vdd} 4n 100p 100p 9.9n 20n)
ven en_src vss pwl(0 {vdd})
viso iso_src vss pwl(0 0)
vcol0 col0_src vss pwl(0n {vdd} 24.1n {vdd} 24.2n 0 44.1n 0 44.2n {vdd} 64.1n {vdd} 64.2n 0 84.1n 0 84.2n {vdd})
vcol1 col1_src vss pwl(0n 0 24.1n 0 24.2n {vdd} 44.1n {vdd} 44.2n 0 64.1n 0 64.2n {vdd} 84.1n {vdd} 84.2n 0)
vd d_src vss pwl(0n {vdd} 84.1n {vdd} 84.2n 0)
vwe we_src vss pwl(0n {vdd} 24.1n {vdd} 24.2n 0 64.1n 0 64.2n {vdd} 104.1n {vdd} 104.2n 0)
rclk clk_src clk 100
ren en_src en 100
riso iso_src iso 100
rcol0 col0_src col0 100
rcol1 col1_src col1 100
rd d_src d 100
rwe we_src we 100

* timing
xwlen clk en iso wlen pre_n vdd vss sibra_wlen
xsae wlen we iso sae vdd vss sibra_sadly

* row path of sibra_rowdec for row 5, its predecoded lines held high
xgate vdd wlen pb1_n vdd vss sibra_nand2
xgatei pb1_n pb1 vdd vss sibra_inv
xrow5 vdd pb1 wl5_n vdd vss sibra_nand2
xdrv5 wl5_n wl5 vdd vss sibra_wldrv

* bit slice
xslice bl0 blb0 bl1 blb1 pre_n col0 col1 d we wlen sae q vdd vss sibra_colio

* column pair, cell under test xc0r5, half-selected neighbour xc1r5, other rows off
xc0r0 bl0 blb0 vss vdd vss sibra_bitcell
xc0r1 bl0 blb0 vss vdd vss sibra_bitcell
xc0r2 bl0 blb0 vss vdd vss sibra_bitcell
xc0r3 bl0 blb0 vss vdd vss sibra_bitcell
xc0r4 bl0 blb0 vss vdd vss sibra_bitcell
xc0r5 bl0 blb0 wl5 vdd vss sibra_bitcell
xc0r6 bl0 blb0 vss vdd vss sibra_bitcell
xc0r7 bl0 blb0 vss vdd vss sibra_bitcell
xc0r8 bl0 blb0 vss vdd vss sibra_bitcell
xc0r9 bl0 blb0 vss vdd vss sibra_bitcell
xc0r10 bl0 blb0 vss vdd vss sibra_bitcell
xc0r11 bl0 blb0 vss vdd vss sibra_bitcell
xc0r12 bl0 blb0 vss vdd vss sibra_bitcell
xc0r13 bl0 blb0 vss vdd vss sibra_bitcell
xc0r14 bl0 blb0 vss vdd vss sibra_bitcell
xc0r15 bl0 blb0 vss vdd vss sibra_bitcell
xc1r0 bl1 blb1 vss vdd vss sibra_bitcell
xc1r1 bl1 blb1 vss vdd vss sibra_bitcell
xc1r2 bl1 blb1 vss vdd vss sibra_bitcell
xc1r3 bl1 blb1 vss vdd vss sibra_bitcell
xc1r4 bl1 blb1 vss vdd vss sibra_bitcell
xc1r5 bl1 blb1 wl5 vdd vss sibra_bitcell
xc1r6 bl1 blb1 vss vdd vss sibra_bitcell
xc1r7 bl1 blb1 vss vdd vss sibra_bitcell
xc1r8 bl1 blb1 vss vdd vss sibra_bitcell
xc1r9 bl1 blb1 vss vdd vss sibra_bitcell
xc1r10 bl1 blb1 vss vdd vss sibra_bitcell
xc1r11 bl1 blb1 vss vdd vss sibra_bitcell
xc1r12 bl1 blb1 vss vdd vss sibra_bitcell
xc1r13 bl1 blb1 vss vdd vss sibra_bitcell
xc1r14 bl1 blb1 vss vdd vss sibra_bitcell
xc1r15 bl1 blb1 vss vdd vss sibra_bitcell

* The bitline wiring comes with the 16 extracted tiles of each column (1.33 fF a tile).
* The other 14 tiles of row 5 load the wordline with 2.07 fF of extracted wiring and two
* access gates each.
cwl5 wl5 vss 36f

* the gates that the row path drives in sibra_rowdec: 3 more gating NAND2 on WLEN, 3 more row NAND2 on pb1
cgate wlen vss 5f
crow pb1 vss 5f

* the other seven slices and their wires across the 161 um of the drawn array
csae sae vss 88f
cwlen wlen vss 44f
cpre pre_n vss 88f

* output load
cq q vss 10f

* stored states: every cell holds 0 and Q holds 1
.ic v(xc0r0.q)=0 v(xc0r0.qb)={vdd} v(xc0r1.q)=0 v(xc0r1.qb)={vdd} v(xc0r2.q)=0 v(xc0r2.qb)={vdd}
.ic v(xc0r3.q)=0 v(xc0r3.qb)={vdd} v(xc0r4.q)=0 v(xc0r4.qb)={vdd} v(xc0r5.q)=0 v(xc0r5.qb)={vdd}
.ic v(xc0r6.q)=0 v(xc0r6.qb)={vdd} v(xc0r7.q)=0 v(xc0r7.qb)={vdd} v(xc0r8.q)=0 v(xc0r8.qb)={vdd}
.ic v(xc0r9.q)=0 v(xc0r9.qb)={vdd} v(xc0r10.q)=0 v(xc0r10.qb)={vdd} v(xc0r11.q)=0 v(xc0r11.qb)={vdd}
.ic v(xc0r12.q)=0 v(xc0r12.qb)={vdd} v(xc0r13.q)=0 v(xc0r13.qb)={vdd} v(xc0r14.q)=0 v(xc0r14.qb)={vdd}
.ic v(xc0r15.q)=0 v(xc0r15.qb)={vdd}
.ic v(xc1r0.q)=0 v(xc1r0.qb)={vdd} v(xc1r1.q)=0 v(xc1r1.qb)={vdd} v(xc1r2.q)=0 v(xc1r2.qb)={vdd}
.ic v(xc1r3.q)=0 v(xc1r3.qb)={vdd} v(xc1r4.q)=0 v(xc1r4.qb)={vdd} v(xc1r5.q)=0 v(xc1r5.qb)={vdd}
.ic v(xc1r6.q)=0 v(xc1r6.qb)={vdd} v(xc1r7.q)=0 v(xc1r7.qb)={vdd} v(xc1r8.q)=0 v(xc1r8.qb)={vdd}
.ic v(xc1r9.q)=0 v(xc1r9.qb)={vdd} v(xc1r10.q)=0 v(xc1r10.qb)={vdd} v(xc1r11.q)=0 v(xc1r11.qb)={vdd}
.ic v(xc1r12.q)=0 v(xc1r12.qb)={vdd} v(xc1r13.q)=0 v(xc1r13.qb)={vdd} v(xc1r14.q)=0 v(xc1r14.qb)={vdd}
.ic v(xc1r15.q)=0 v(xc1r15.qb)={vdd}
.ic v(xslice.xsa.hold)={vdd} v(xslice.xsa.hold_n)=0

* Start the operating point from gmin stepping. The plain Newton start fails against the
* stored states at some corners and falls back to source stepping, which costs 10 s.
.options noopiter

* Tighten the tolerance for the split. At the default the smallest split of 30 samples at sf
* reads 138 mV against 122 mV here.
.options reltol=1e-4

.control
set num_threads=1
save v(vdd) v(clk) v(wlen) v(sae) v(q) v(xslice.dl) v(xslice.dlb) v(xc0r5.q) v(xc0r5.qb) v(xc1r5.q) v(xc1r5.qb)
tran 1n 124n

* cycles: write c0 1, read c1 0, read c0 1, write c1 1, write c0 0, read c0 0
let vhalf = v(vdd)[0] / 2
let rise = vector(6) * 20n + 4n
compose expect_q values 1 0 1 1 1 0
compose expect_cut values 1 1 1 1 0 0
compose expect_nb values 0 0 0 1 1 1
compose reads values 1 2 5
let errors = 0
let missing = 0

* check the stored states before the first edge
let vq = -99
let cut_q = -99
let nb_q = -99
meas tran vq find v(q) at=3n
meas tran cut_q find v(xc0r5.q) at=3n
meas tran nb_q find v(xc1r5.q) at=3n
if vq < vhalf | cut_q > vhalf | nb_q > vhalf
  echo initial state not reached
  let missing = missing + 1
end

* check Q and both cells of row 5 late in each cycle, after the wordline has fallen
let q_margin = 10
let cell_margin = 10
let k = 0
while k < 6
  let t_check = rise[k] + 18n
  let sign_q = 2 * expect_q[k] - 1
  let sign_cut = 2 * expect_cut[k] - 1
  let sign_nb = 2 * expect_nb[k] - 1
  let vq = -99
  let cut_q = -99
  let cut_qb = -99
  let nb_q = -99
  let nb_qb = -99
  meas tran vq find v(q) at=$&t_check
  meas tran cut_q find v(xc0r5.q) at=$&t_check
  meas tran cut_qb find v(xc0r5.qb) at=$&t_check
  meas tran nb_q find v(xc1r5.q) at=$&t_check
  meas tran nb_qb find v(xc1r5.qb) at=$&t_check
  if vq < -9 | cut_q < -9 | cut_qb < -9 | nb_q < -9 | nb_qb < -9
    let missing = missing + 1
  end
  let margin = sign_q * (vq - vhalf)
  if margin < 0
    let errors = errors + 1
  end
  if margin < q_margin
    let q_margin = margin
  end
  let margin = sign_cut * (cut_q - cut_qb)
  if margin < 0
    let errors = errors + 1
  end
  if margin < cell_margin
    let cell_margin = margin
  end
  let margin = sign_nb * (nb_q - nb_qb)
  if margin < 0
    let errors = errors + 1
  end
  if margin < cell_margin
    let cell_margin = margin
  end
  let k = k + 1
end

* check that SAE stays low in every write
compose writes values 0 3 4
let k = 0
while k < 3
  let cycle = writes[k]
  let t_start = rise[cycle]
  let t_end = rise[cycle] + 18n
  let sae_peak = -99
  meas tran sae_peak max v(sae) from=$&t_start to=$&t_end
  if sae_peak < -9
    let missing = missing + 1
  end
  if sae_peak > vhalf
    let errors = errors + 1
  end
  let k = k + 1
end

* measure the data-line split at each sense enable, and the times of each read
let split = 10
let t_sae = 0
let t_q = 0
let k = 0
while k < 3
  let cycle = reads[k]
  let t_start = rise[cycle]
  let t_end = rise[cycle] + 10n
  let sign_q = 2 * expect_q[cycle] - 1
  let t_wlen = -99
  let t_fire = -99
  let t_out = -99
  let dl = -99
  let dlb = -99
  meas tran t_wlen when v(wlen)=$&vhalf rise=1 from=$&t_start to=$&t_end
  meas tran t_fire when v(sae)=$&vhalf rise=1 from=$&t_start to=$&t_end
  if t_fire > 0
    meas tran dl find v(xslice.dl) at=$&t_fire
    meas tran dlb find v(xslice.dlb) at=$&t_fire
  end
  if sign_q > 0
    meas tran t_out when v(q)=$&vhalf rise=1 from=$&t_start to=$&t_end
  else
    meas tran t_out when v(q)=$&vhalf fall=1 from=$&t_start to=$&t_end
  end
  if t_wlen < 0 | t_fire < 0 | dl < -9 | dlb < -9
    let missing = missing + 1
  else
    let margin = sign_q * (dl - dlb)
    if margin < split
      let split = margin
    end
    if t_fire - t_wlen > t_sae
      let t_sae = t_fire - t_wlen
    end
  end
  if t_out > 0 & t_out - t_start > t_q
    let t_q = t_out - t_start
  end
  let k = k + 1
end

* count a measure that could not run as a failure
if missing > 0
  echo missing measures: $&missing
  let errors = errors + 100
end

let split_mV = split * 1000
let q_margin_mV = q_margin * 1000
let cell_margin_mV = cell_margin * 1000
let t_sae_ns = t_sae * 1e9
let t_clk_q_ns = t_q * 1e9
echo errors = $&errors
echo split_min_mV = $&split_mV
echo q_margin_mV = $&q_margin_mV
echo cell_margin_mV = $&cell_margin_mV
echo t_sae_ns = $&t_sae_ns
echo t_clk_q_ns = $&t_clk_q_ns
echo figure source: schematic column slice with extracted bit cells and the wire loads of the drawn tile
rusage time

* print the CPU time of this ngspice; the shell line avoids quotes and braces, which ngspice strips
shell grep PPid /proc/self/status | cut -f2 | xargs ps --no-headers -o ppid -p | xargs ps --no-headers -o times -p | xargs echo cpu_s =
.endc

.end
