# Bands: the slowest band above 1.8 GHz on fast silicon at 100 C

**Seen.** The specification's band row holds at every corner, and every corner takes in the crossings of the
supplies (each 5% either way) and the temperature range (-20 to 100 C) with typical, slow and fast transistors.
The three sign-off corners put fast transistors at -20 C only. The ring bench at fast transistors (ff, the HBT,
resistor and capacitor models at bcs) at 100 C, `signoff run signoff/bands.toml` on the ring as it was (the tree
of 8e5e867 with that configuration and the ring deck's CPU line added, 2026-12-23, schematic), read SIGNOFF FAIL:

| corner | fmin_ghz (band_low, at most 1.8) | fmax_ghz (band_high, at least 2.2) | overlap_pct (band_overlap, at least 3) |
|---|---|---|---|
| fast_hot: 1.26 / 2.625 V, 100 C | 1.8438 | 4.1459 | 5.644 (bands 3/4) |
| fast_hot_split: 1.14 / 2.625 V, 100 C | 1.8622 | 4.1357 | 5.64 |
| fast_hot_low: 1.14 / 2.375 V, 100 C | 1.7119 | 3.8511 | 5.029 (3/4) |
| slow_split: ss, 1.26 / 2.375 V, 100 C | 1.0585 | 2.6731 | 5.103 |
| slow_cold: ss, 1.14 / 2.375 V, -20 C | 1.0893 | 2.9566 | 8.911 (1/2) |

No band reached 1.80 to 1.86 GHz with fast transistors hot and the 2.5 V supply high. The same ring at the fast
corner itself (-20 C) read fmin 1.7013 GHz in the whole run of 358648c.

**Cause.** Two things raise the slowest band (band 7, every band capacitor in, at vint 0.30 V) on fast silicon.
(1) Temperature: at vint 0.30 V most of ictl is v2i_prop's fixed current, and ictl rises with temperature there.
An operating point of the bias block and both V-to-Is into the ring (vprop = vcm, the top's vbcs load,
benches/vbcs_load.inc; ngspice, 2026-12-23, schematic) gave at fast transistors 72.72 uA at -20 C and 78.36 uA at
100 C (+7.8%): v2i_int 5.46 to 8.32 uA (its lv input device is in weak inversion at 0.30 V), v2i_prop 67.26 to
70.04 uA (ib_v2i's VT ln 5 above the unit tail's density, less rppd's rise); at vint 0.90 V the rise is 3.7%. The
ring followed (+8.4% in band 7 at 0.30 V from -20 to 100 C). (2) The 1.2 V supply: the band bits, at vdd12, are
the switches' gates; a lower gate leaves more of a switch's on-resistance in series with its capacitor, which
then counts for less (band 7 1.0% faster at 1.14 V than at 1.26 V, fast, 100 C). The slowest band had been
placed from the fast corner at -20 C alone, 5.6% under 1.8 GHz, less than these two.

**Tried: the fixed current lowered** (v2i_prop's XMPc at 2.58 times XMDc in place of 2.82, 8.5% less; the ring
as it was; signoff sim of the ring and model benches at each corner on a copy of the tree, 2026-12-23,
schematic). The band rows held everywhere (fmin 1.7487 GHz at fast_hot_split, fmax 2.5494 GHz at slow, the least
overlap 5.956% at slow), but the whole tuning curve moved down: 2.0 GHz went to band 4 at vint 0.774 V at
typical and to band 1 at 0.447 V at slow, where v2i_int's gain falls off (K_int 572.8 MHz/V there against K_prop
230.7: the ratio 0.403 against the design's 0.345), so the bandwidth trim, which reads K_int, set a loop of
2.488 MHz at slow against the row's 2.5 (peaking 1.399 dB at fast against 1.5). Not taken.

**Fix: the slowest band's reach.** The band capacitors 10% larger (cap_cmim 2.83u, 3.99u, 5.67u square: 12.5,
24.5 and 49.1 fF in place of 11.4, 22.3 and 44.6 fF), their switches scaled with them (0.83u, 1.65u, 3.3u), so
that every branch keeps its 10 ps. Band 0, with none of them in, keeps its reach; each slower band moves down by
more the more capacitance it switches in, band 7 by about 6%. The cost is overlap: every step between bands widens.
The runs of it (2026-12-23, schematic; signoff sim of each bench at each corner on the tree before the commit,
and `signoff run signoff/bands.toml`):

| corner | fmin_ghz | fmax_ghz | overlap_pct | 2.0 GHz |
|---|---|---|---|---|
| typ | 1.2775 (1.3611) | 3.4294 (3.4527) | 7.372 (8.38) | band 4, 0.750 V (0.629) |
| slow | 1.0026 (1.0691) | 2.6478 (2.6651) | 4.135 (5.192) | band 2, 0.749 V (0.659) |
| fast | 1.5987 (1.7013) | 4.2421 (4.274) | 9.446 (10.45) | band 6, 0.654 V (band 7, 0.697) |
| fast_hot | 1.7359 (1.8438) | 4.1097 | 4.995 (5.644) | band 6, 0.505 V |
| fast_hot_split | 1.7521 (1.8622) | 4.1085 | 4.860 (5.64) | band 7, 0.706 V |
| fast_hot_low | 1.6103 (1.7119) | 3.8231 | 4.362 (5.029) | band 6, 0.680 V |
| slow_split | 0.9934 (1.0585) | 2.6555 | 4.016 (5.103) | band 2, 0.779 V |
| slow_cold | 1.0196 (1.0893) | 2.9366 | 7.763 (8.911) | band 2, 0.589 V |

(before in brackets: the whole run of 358648c at the three corners, the run above at the crossings). The model
bench (typical / slow / fast): lock_time 11.64 / 13.85 / 8.78 us (9.651 / 12.33 / 8.54), bandwidth 1.854 / 2.331 /
1.763 MHz (1.94 / 2.236 / 1.737), trim_taps 0.630 / 0.705 / 0.908 % , peaking 0.874 / 0.423 / 1.277 dB (0.820 /
0.463 / 1.295), holdover 0.113 / 0.149 / 0.303 %: every row held. The search chose band 4 / 2 / 6; the 2.0 GHz points lie higher in vint
than before (the trim's taps 13 and 14 at slow, pc 15); which step of the sequence the longer lock comes from
was not traced. The loop bench's pre-stage (`loop_pre`) ran through at each corner (its pump deck's operating point at vint0
0.749882 / 0.747629 / 0.65441 V), and the MPD bench at fast read 0.0254 MHz.

The whole run of f9225c1 (`.ci/run` in a clean clone, 2026-12-23) read the same band, model and MPD figures, and
the transistor loop: lock_err 5.74 / 8.17 / 19.55 ps (10.47 / 12.08 / 16.08 before; at fast A's pull-in
overshoots to -26.3 ps and returns slowly: signoff/pending, loop-fast-lock), the model's agreement 5.51 / 14.10 /
14.59 % (12.25 / 24.29 / 27.16), power 68.62 mW at typical (68.24).
