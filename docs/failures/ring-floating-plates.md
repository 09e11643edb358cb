# Ring: the band capacitors' floating bottom plates

**Seen.** In the loop bench's development runs of commit 7568b3e (typical and slow, transistor schematic) the
ring, timed at 72 to 81 ns at the preset vint, ran 0.787% (typical) and 1.326% (slow) faster than the model's
ring curve, which comes from the ring bench; the loop then pulled the offset in over the whole run instead of
settling. Runs of 2026-12-20 (typical unless named, schematic, each from a 1 ns supply ramp, one thread):
- the ring bench's circuit with band 4 and vint 0.57411 V held from the ramp: 2.01743 GHz at 72 to 81 ns and
  2.01759 at 180 to 189 ns, where the ring bench's own point at that vint in band 4 reads 2.00602 GHz (0.57%
  lower); at slow, band 2 at 0.579652 V: 2.0273 GHz against the ring bench's 2.00592 (1.07% lower);
- the whole top (no logic, the reference off, band 4, vint on its capacitor from 0.57411 V): 2.01749 GHz at 180
  ns with the outputs disabled and 2.01742 with them enabled, so the top's ring is the ring bench's circuit's;
- steps of vint in that circuit (0.524 to 0.574 V at 100 ns, typical and slow, and 0.3 to 0.9 V at 80 ns)
  settled to within 0.01% in 12 to 28 ns, and 8 ns after the first step the ring was 0.07% off its final
  frequency: the ring bench's 8 ns settles leave far less than the offset;
- the bottom plates of the off capacitors (the switches' drains, nodes s0_0 and s1_0) sat at 2.19 V.

**Cause.** An off band capacitor's bottom plate had no DC path but its switch's leakage. Where a band was off
from the supply ramp, the plates rose with the phases to 2.19 V and stayed there: the switch, an sg13_lv_nmos,
then held 2.19 V drain to source, above its 1.2 V, and its drain junction, reverse biased by 2.19 V, loaded the
phase with less capacitance. Where a band was switched off, as in the ring bench's windows (which reach each band
by switching the bits), the plates stayed at the 0 V the on switch had left. The ring's frequency at a vint then
depended on how its bits had reached their state: the ring bench read the switched state (every window but
its first reaches its band by switching bits), the loop run (preset,
one band from the ramp) ran in the other, and in the product the band search would leave some plates high and
some low, according to its path.

**Fix.** An rhigh of 100 kOhm (w=0.5u l=36.8u) from each bottom plate to vss (thirty, blocks/ring.sp): the plate
sits at 0 V in every state, the off switch sees no drain-source voltage, and a plate carried up at power-up falls
back with R C of 1.2 to 4.7 ns. The fixed-band run above with the resistors ran at 1.95633 GHz at 100 to 109 ns
(band 4, 0.57411 V): 3.0% slower, from the resistor's own capacitance and the junction at 0 V. The ring's
bands move with it; its figures are the ring bench's at the three corners after the change.
