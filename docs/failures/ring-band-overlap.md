# Ring: band overlap under 3% at the slow corner

**Seen.** The ring with npn13G2 tails and binary band weights (cap_cmim 2.7u, 3.8u and 5.4u square: 11.37,
22.27 and 44.60 fF) read in the ring bench with its 10 ps step (2026-12-20, schematic; typical / slow / fast) a
least overlap of 5.185 / 2.457 / 5.523 % (bands 0 and 1 at each), under the 3% of band_overlap at slow. At slow
band 0 ran 2.457 to 2.817 GHz (1.147 times) while band 1 started at 2.138 GHz (1.149 times below it); bands 1/2
overlapped 3.98%, the rest 5.9% or more.

With the tails as npn13G2v and Cc 12u x 12u (the fix of the note "Ring: the replica loop's margins") the same
bench, its first window still settled 60 ns after the supply ramp, read every overlap above 5% (the binary
weights: 6.07 / 6.31 / 6.29 %, a copy of the bench stopped after window 15; the sizes below: 5.774 / 5.228 /
6.06 %, signoff sim, 2026-12-20, schematic). At slow that was wrong: the ring's start had not ended.

**Cause.** (1) The bench at slow: with the slower replica loop (unity at 40 MHz at slow) the ring's start from
the supply ramp ends about 85 ns after it. In a copy of the bench with a 100 ns first window (2026-12-20,
schematic, the sizes below) band 0 at vint 0.30 V read 2.319 GHz over 55 to 60 ns, 2.403 over 60 to 65, 2.464
over 65 to 70, 2.4928 over 80 to 85 and 2.4936 over 95 to 100 ns; the 60 ns window had read 2.3762 GHz, 4.7%
low, and bands 1, 2 and 3 at 0.30 V 2.9, 1.4 and 0.6% low, so bands 0/1 seemed to overlap 7.56% instead of
2.46%. (2) The design: at slow the fast bands are the narrowest (band 0 spans 1.136 times over vint 0.30 to
0.90 V, band 1 1.167, band 7 1.227), and with three bits the steps of the band capacitance are b0 at codes 1, 3,
5 and 7, b1 - b0 at 2 and 6 and b2 - b1 - b0 at 4: b0 must be small for the first step, which leaves the odd
steps of the slow bands far larger than they need (9 to 12% there) and the range short. The period also rises
faster than the added capacitance (dT/dX from 4.0 ps/fF at code 0 to 6.1 at code 7 at typical, vint 0.3 V: a
capacitor behind its 10 ps switch counts for less in the fast bands).

**Tried.** A cubic fit of each corner's sixteen band edges against the added capacitance (the arithmetic is in
the ring's header), over cap_cmim sides in 0.05 um steps with the switches scaled (ng=2), fmax at slow at least
2.816 GHz (fmax / 2.2 GHz = 1.28) and 2.0 GHz at least 0.1 V inside a band at every corner. The best least
overlap (always at slow) against the bound on fmin at fast:

| fmin at fast at most | best least overlap at slow | sizes b0 / b1 / b2 (um) |
|---|---|---|
| 1.70 GHz | 2.25% | 2.7 / 3.9 / 5.65 |
| 1.75 GHz | 2.86% | 2.6 / 3.8 / 5.5 (fmin 1.739 GHz) |
| 1.80 GHz | 3.23% | 2.55 / 3.7 / 5.4 (fmin 1.788 GHz) |
| 1.85 GHz | 3.71% | 2.5 / 3.65 / 5.3 |
| 1.95 GHz | 4.06% | 2.45 / 3.55 / 5.15 (fmin 1.895 GHz) |

4% at slow needs the lowest band to start near 1.9 GHz at fast, past band_low's 1.8 GHz; 3% needs it above 1.75
GHz. The band weights alone do not reach it. The ring bench (its fixed form, below) on 2.6u / 3.8u / 5.5u
(switches 0.7u, 1.5u, 3.11u, ng=2) at slow read a least overlap of 2.962% (bands 1/2; 3.39% at 0/1 and 3.19% at
3/4), fmin 1.0715 GHz and fmax 2.8388 GHz (signoff sim of a copy of the configuration whose schematic path holds
that ring, 2026-12-20, schematic, 16.0 min); the fit had said 2.86%. Its fast corner was not run (fmin 1.739 GHz
predicted).

**Tried: b1 and b2 larger** (the rework's first sizes). b0 2.7u (11.37 fF), b1 3.9u (23.44 fF), b2 5.55u (47.09 fF), switches 0.75u, 1.58u and
3.17u, all at ng=2 (one drain between two fingers: the off branches add 3.87 fF a phase at typical against 4.24 fF
before). They came from a first fit on the 60 ns windows, which at slow predicted 5.3%; they keep fmin at fast at
its former margin and raise fmax at slow. The ring bench (its first window now settled 100 ns and its proportional
point 30 ns; `signoff sim signoff/opphase.toml ring --corner C`, 2026-12-20, schematic):

| | typical | slow | fast |
|---|---|---|---|
| fmin_ghz (band_low, at most 1.8) | 1.355 | 1.0461 | 1.6983 |
| fmax_ghz (band_high, at least 2.2) | 3.864 | 2.8329 | 4.8819 |
| overlap_pct (band_overlap, at least 3) | 5.751 (1/2) | 2.46 (0/1) | 6.102 (0/1) |
| the other adjacent overlaps, % | 6.00 to 15.09 | 2.50 (1/2), 4.64 (3/4), 6.03 to 11.69 | 6.59 to 17.04 |
| band 0, 0.3 to 0.9 V, GHz | 3.2507 to 3.864 | 2.4939 to 2.8329 | 4.0572 to 4.8819 |
| band_2g, vint_2g_v | 4, 0.5295 | 2, 0.5487 | 7, 0.693 |
| kint_2g_mhz_v, kprop_mhz_v | 766.9, 301.6 | 697.6, 337.1 | 871.0, 271.1 |
| fmax / 2.2 GHz | 1.756 | 1.288 | 2.219 |
| ring_settle_drift_pct | 0.0014 | -0.0139 | 0.0103 |
| wall time | 16.6 min | 15.8 min | 21.7 min |

The slow figure is the former ring's (2.457%) within 0.01 point: the tails' change did not move it; the 60 ns
window had hidden it. fmax at slow is 2.8329 GHz against the former 2.8173 (fmax / 2.2 GHz 1.288 against 1.281),
fmin at fast 1.6983 against 1.6992 GHz.

**Tried: the fit's row for 1.80 GHz.** The sizes of the fit's row for fmin at fast at most 1.80 GHz (band_low's
own bound; the extracted ring, 0.45 to 0.8 of the schematic's speed, starts lower still): b0 2.55u (10.17 fF),
b1 3.7u (21.13 fF), b2 5.4u (44.60 fF), switches 0.67u, 1.42u and 3.0u at ng=2. The ring bench (signoff sim, a copy of commit 9a933bb
with these sizes, 2026-12-20, schematic; typical / slow / fast):

| | typical | slow | fast |
|---|---|---|---|
| fmin_ghz (band_low, at most 1.8) | 1.4264 | 1.1018 | 1.7865 |
| fmax_ghz (band_high, at least 2.2) | 3.882 | 2.8464 | 4.9002 |
| overlap_pct (band_overlap, at least 3) | 6.066 (3/4) | 3.058 (3/4) | 7.566 (0/1) |
| adjacent overlaps, bands 0/1 to 6/7, % | 7.36, 7.08, 9.74, 6.07, 13.53, 13.16, 15.71 | 3.88, 3.87, 7.06, 3.06, 10.25, 9.87, 12.32 | 7.57, 7.97, 11.23, 7.98, 15.07, 15.26, 17.68 |
| band_2g, vint_2g_v | 5, 0.6989 | 3, 0.7731 | 7, 0.5789 |
| kint_2g_mhz_v, kprop_mhz_v | 811.8, 275.2 | 676.3, 336.1 | 876.2, 281.9 |
| fmax / 2.2 GHz | 1.765 | 1.294 | 2.227 |
| wall time | 13.8 min | 13.4 min | 17.7 min |

Every ring row is met, but with little room: the overlap at slow by 0.06 points (now at the b2 step, bands 3/4,
where the fit had put it at 3.23%), fmin at fast 0.75% under 1.8 GHz. On the same ring (the same copy, signoff
sim, 2026-12-20) the benches that the ring feeds did not hold:
- the model bench at slow: the cold start never flagged lock (36.3 us of the model after reset release);
- the model bench at typical: lock at 8.2 us (band 5, pc 9, tap_err_pct 1.017), but the closed-loop tones
  missed the fitted loop form by 6.05% of |H| and the bench gave no bandwidth;
- the MPD bench at fast: the search reached 2.02 GHz in band 7 at 0.6033 V in 4 windows, then the run stopped at
  172.345 ns on a NaN in a buffer's HBT (xbf9.xqd: "The temperature limiting function received NaN"), as every
  fast run with the buffers' stand-in had.
The causes are not found yet (the ring's K_prop at slow, 336 MHz/V against the model bench's former 230 with the
8 ns point, and 2.0 GHz moving to band 3 at 0.773 V at slow are the first suspects). So the ring in the block is
still the first revision's (npn13G2 tails, Cc 7.2u, binary bands 2.7u / 3.8u / 5.4u) with its 2.457% at slow;
the rework (the two cells ring_core and ring_replica, npn13G2v tails, Cc 12u, these bands, the ring bench's
100 ns first window and 30 ns proportional point) is commit 6f3171b, reverted in 57614bb; the sizes above change
only its band capacitors and switches (the as/ad/ps/pd of the switches by the kit's even-ng rule).

**Met, by another cause.** Part of the miss was the ring bench's reading, not the bands: an off capacitor's
bottom plate floated, and the bench's first window (band 0 from the supply ramp, every plate carried up to
2.19 V) ran band 0 faster than a band reached by switching (the note "Ring: the band capacitors' floating
bottom plates"), so band 0's bottom, the denominator of its overlap with band 1, read high. With an rhigh of
100 kOhm holding each plate at 0 V (first-revision ring otherwise) the ring bench (10 ps step, 2026-12-20,
schematic) gave least overlaps of 8.633% (typical, bands 1 and 2), 5.798% (slow, bands 3 and 4) and 10.36% (fast,
bands 1 and 2) with its former settles (the runs in the loop bench's block measurements of 74744b1), and 8.406,
5.215 and 10.43% (bands 1 and 2 at each) with the settles of 35 and 16 ns that read the tops of the bands after
the replica loop's overshoot (signoff sim of the bench, the note "Ring bench: its points after a step of vint
read the replica loop's overshoot"). The rework's other aims (npn13G2v
tails, the replica's phase margin) stay open apart from this row (signoff/pending, ring-breakdown and
replica-margin).
