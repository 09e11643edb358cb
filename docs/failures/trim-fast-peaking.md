# The trim left the loop peaking 1.69 dB at fast

**Seen.** The specification's bandwidth row ("2 MHz within 25% after trim, with peaking of 1.5 dB at most, at
every corner") was judged only on the loop model's cold start, at the pc that the model's own trim took. The
rows trim_bandwidth and trim_peaking (signoff/opphase.toml) judge the loop at the pc that the logic's rule takes
on the transistor ring: the loop bench's pre-stage reads the ring at the ladder's taps, takes band and pc by the
logic's rules, measures both pumps pulsed by the pfd at that vint and pc and the loop filter, and gives the
linear loop on those values with the proportional path's 3.5 ns lag round the loop (sim/loop_prestage.py,
trim_response). On the blocks and logic of 9fb7836 (signoff sim of the bench loop_pre at each corner,
2026-12-23, schematic):

| | typical | slow | fast |
|---|---|---|---|
| the pair's gain (tenths), TRIM_NUM / gain at 1958 | 149.55, 13.09 | 124.51, 15.73 | 177.28, 11.04 |
| pc | 9 | 12 | 7 |
| I_int, C_int | 19.39 uA, 69.61 pF | 17.82 uA, 76.58 pF | 22.08 uA, 62.65 pF |
| bandwidth (MHz), peaking (dB) | 1.769, 1.051 | 1.912, 0.739 | 1.639, **1.686** |

The model's ring curve read the same pairs' gains 144.8 / 102.9 / 166.2 tenths (the least-squares parabola of the
ring bench's runs of the same day at the design's taps, by the logic's rules in model/calibration.py), so its cold start took pc 10 /
15 / 8 and its rows (peaking 1.277 dB at fast in the whole run of 6db6bda) did not see the chip's pc.

**Cause.** The trim sets 4 + pc = round(TRIM_NUM / gain), which holds I_prop x K_int, and so I_prop x K_prop, the
loop's crossover, near what TRIM_NUM aims at; the damping, the crossover over the zero, goes as (I_prop R
K_prop)^2 C_int / (N I_int K_int) and so with the square of it. TRIM_NUM's reset value, 1958 = 12 x 163.2, aimed 4
+ pc = 12 at the design's nominal gain with the loop filter's ratio of K_prop to K_int (305 / 880 = 0.347); the
ring gives 0.31 to 0.33 (the pre-stage's rprop 0.328 / 0.305 / 0.315), so the trimmed loop sat 4 to 18% under 2
MHz at every corner, less damped with it. At fast the integral path is the corners' strongest (the table), and
11.04 rounds down to 11.

**Fix.**
1. The model's ring: the band of 2.0 GHz is the parabola through the ring bench's three points about its
   crossing (model/params.py; "The loop model", the tuning curves). Its trim reads 149.95 / 121.86 / 175.2
   tenths.
2. The pre-stage takes the trim's readings at the bias block's own taps (the bias bench's, run beside the ring
   deck), not at the design's voltages that the deck puts on vint: the ladder's steps are 1.3% longer at fast and
   1.4% shorter at slow, which moved the fast gain to 179.75 and the slow one to 122.52 tenths.
3. TRIM_NUM's reset value 2300 ("The logic: opphase_ctrl", The sequence, step 3, gives why that value): pc 11 /
   15 / 9 on the transistors and on the model.

| TRIM_NUM, the pre-stage's taps (signoff sim, 2026-12-23, schematic) | typical | slow | fast |
|---|---|---|---|
| 1958, design taps (bench loop_pre, 9fb7836) | pc 9: 1.769 MHz, 1.051 dB | pc 12: 1.912, 0.739 | pc 7: 1.639, 1.686 |
| 2250, design taps (bench loop_pre) | pc 11: 2.023, 0.839 | pc 14: 2.161, 0.611 | pc 9: 1.857, 1.316 |
| 2232, the bias block's taps (bench loop_pre) | pc 11: 2.023, 0.839 | pc 14: 2.161, 0.611 | pc 8: 1.745, 1.484 |
| 2300, the bias block's taps (bench loop) | pc 11: 2.023, 0.839 | pc 15: 2.290, 0.559 | pc 9: 1.857, 1.316 |

**Tried and not taken.** TRIM_NUM 2250 with the pre-stage's readings at the design's taps: the model's cold
start took the transistors' pcs (11 / 14 / 9: 1.966 / 2.216 / 1.859 MHz, 0.807 / 0.544 / 1.201 dB), but at slow
its reading of 121.86 tenths comes out as 121 with odds of about 0.3, which rounds to 19 there. 2232, the middle
of the values that kept every reading on one pc at the design's taps, with the readings at the bias block's taps:
fast's gain of 179.75 took pc 8 (1.484 dB, the table). Lowering cp_int's current was not tried: at 2300 every
corner's loop meets both rows at the pcs above; at fast one pc lower peaks 1.48 dB.
