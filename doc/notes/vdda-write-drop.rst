VDDA drop during a write
========================

The row header_ir_drop took its figure from the header bench, which drives eight bitlines of
the array from ideal sources of 100 ohm with 0.1 ns edges. Once the macro benches ran the
extracted array, the CI run of 7295e74 missed it at every corner, 20.56 to 24.08 mV. The
drawn array puts about 12 fF between each bitline and VDDA, so an edge of 0.1 ns on a
bitline couples a dip into VDDA that no write driver of the macro makes; the resistive part,
read from the level after the edge, was 9 to 12 mV.

Attempts, each from ``signoff sim signoff/sibra.toml access --corner fast`` (schematic
periphery, extracted array) once the access deck measured the drop on the macro's own
writes:

1. VDD header of 40 um, as before: 21.12 mV at fast, missed.
2. 0.5 pF and then 1 pF more decoupling on VDDA: 20.69 and 20.38 mV at fast, so the drop
   is resistive, not a dip that a capacitor fills. The decoupling also slowed the pull of
   VDDA down to VRET: the wake bench at slow gave 2.67 and 3.71 mV of VDDA above VRET
   against 1.81 mV. Dropped.
3. VDD header widened from 40 to 60 um (30 fingers), its gate driver widened in step
   (MNV4 2.25 um, MPV4 4.5 um in 3 fingers) so that its gate edges stay near 0.2 ns:
   16.05 mV at fast, met.

Runs with the 60 um header, each ``signoff sim signoff/sibra.toml BENCH --corner C``
(schematic periphery, extracted array):

- access, every corner: write drop 14.73 mV at typ, 11.99 at slow, 16.05 at fast, 10.19 at
  sf and 14.03 at fs; read access 1.744, 2.214, 1.383, 1.738 and 1.766 ns;

- header, slow and fast: float 0.381 and 0.192 ns, settle 1.866 and 1.095 ns, no overlap;
  its ideal-source figure ir_drop_mv, still printed, is 21.30 and 20.49 mV;
- wake, slow: 42.30 ns, 0 bits lost, VDDA 1.89 mV above VRET in retention;
- leak, typ: 18.78 nA from VDD and 0.52 nA from VRET.

The row now takes access.vdda_write_drop_mV: the access deck saves VDDA inside the macro
and takes the largest drop below VDD over every cycle in which the macro writes: the words
0x00 and 0xFF into words 30 and 31, each written over the opposite data. The ideal-source figure of the header bench stays
in its log and is not a row.
