# Ring bench: its points after a step of vint read the replica loop's overshoot

**Seen.** The ring bench took the top of each band 15 ns after vint stepped from 0.30 to 0.90 V (window 8, then
the other bands 0.7 ns after each band switch) and the band of 2.0 GHz's points 8 ns after each 0.05 V step of
vint. Runs of 2026-12-20 (the ring bench's circuit held in band 4 from the supply ramp, the step at 80 or 100 ns,
the frequency over 4 ns windows; schematic):
- vint 0.30 to 0.90 V at typical: 1.5% above the final 2.2891 GHz 12 ns after the step, 1.1% 16 ns after it,
  within 0.013% from 24 ns on;
- vint 0.524 to 0.574 V: 0.07% above the final frequency 8 ns after the step, within 0.01% from 12 ns at
  typical and from 16 ns at slow;
- vprop - vcm 0 to +0.1 V (vint 0.6287 V, typical, the ring with its bottom-plate resistors): 269.4 MHz/V
  settled, 266.7 MHz/V 8 ns after the step.
With the ring's bottom-plate resistors, the bench with those settles read K_prop 229.3 / 203.5 / 276.6 MHz/V
(typical / slow / fast), and with settles of 35 ns (window 8, and window 16, which follows the step down from
0.90 V) and 16 ns (the others) 262.6 / 226.8 / 281.1 MHz/V; fmax moved from 3.5032 to 3.4495 GHz at typical.

**Cause.** The replica amplifier settles vpg, and with it the swing, some 12 to 25 ns after a step of ictl, with
an overshoot. The bench's K_prop is its vprop point less the mean of the two points beside it: that mean was read
after two rising steps (high) and the vprop point after vint stepped back down by 0.05 V as vprop rose (low),
so the overshoots added up to some 10% of K_prop, where a vprop step alone misses by 1% at 8 ns. The tops of the
bands were read while the ring still ran fast after the big step.

**Fix.** Settles of 35 ns after the two large steps and 16 ns after the others (benches/ring.sp); the transient
grows from about 190 to 260 ns (17 to 22 minutes a corner with 6 to 9 runs on the machine). The K_prop that the
bench now gives at typical, 262.6 MHz/V at v2g 0.603 V, is within 2.5% of the direct step's 269.4 MHz/V at
0.6287 V (a different point of the curve, and the bench's reference point carries the curve's bend).
