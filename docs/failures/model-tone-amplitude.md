# Model: the closed-loop tones of 80 ps scattered about the loop form

**Seen.** With the ring's bottom-plate resistors and the ring bench's longer settles (K_prop 262.6 MHz/V at
typical against 229.3 before), the model bench at typical (signoff sim of the bench, 2026-12-20, model) refused
its closed-loop figures: "the loop form misses a measured point by 6.46% of |H|" (the 2.5 MHz point; 1.25 MHz
missed by 5.07%). The points lay on both sides of the fitted form, not on a smooth curve away from it. Tone runs
of the same model from the same locked state (a script around the bench's tone run, 2026-12-20, model):

| window | tone amplitude | largest miss | bw_mhz |
|---|---|---|---|
| 4 us | 80 ps | 6.46% | refused |
| 12 us | 80 ps | 6.01% | refused |
| 4 us | 40 ps | 8.27% | refused |
| 4 us | 160 ps | 1.87% | 1.870 |
| 8 us | 160 ps | 1.34% | 1.870 |
| 8 us | 240 ps | 1.31% | 1.867 |
| 12 us | 160 ps | 1.29% | 1.870 |

At slow and fast the 160 ps tones over 4 us missed by 2.03% and 0.88% (bw 2.158 and 1.672 MHz, peaking 0.516
and 1.375 dB), and 240 ps moved the bandwidth by under 0.6%.

**Cause.** The scatter does not fall with a longer window and grows as the tones shrink: it is a disturbance of
a few ps of the model's own (the edges' quantization on its 5 ps time steps, the pumps' mismatch ripple), not
noise that averages away, and at 80 ps it was a few per cent of each tone. The higher K_prop made the loop's
response near 1 to 3 MHz flatter, where a few per cent of |H| is the whole difference between points.

**Fix.** Tones of 160 ps (`model/closedloop.py`, AMP_S), 5.8 degrees of the reference: the PFD and pumps stay
linear (the bandwidth moved by under 0.6% from 160 to 240 ps), the window stays 4 us, and the fit's limit stays
5%.
