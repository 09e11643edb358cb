# The model's ring curve misreads the gain at the trim's taps

**Seen.** The loop bench's pre-stage reads the ring of the band of 2.0 GHz at the ladder's taps about 2.0 GHz
(`benches/loop_ring.sp`, the ring loaded as in the top, every cell whole) and takes pc from those taps by the logic's
rule (`model/calibration.py`). The model bench takes pc from its cold start with the logic on the model's ring,
whose curve in that band is model/params.py's least-squares parabola through the ring bench's points at 0.30 V,
v2g - 0.05 V, v2g + 0.05 V and 0.90 V. In runs of the same day (`signoff sim` of the bench loop_pre at commit
0721a24, a commit of the pre-stage's branch that is not in the project's main yet, and of the bench model at
0bbd6f7, 2026-12-21, schematic; the model's pair from its cold start's trim taps and its curve's parameters),
typical / slow / fast:

| | typical | slow | fast |
|---|---|---|---|
| band (both) | 4 | 2 | 7 |
| the trim's pair (both) | taps 8, 9 | taps 10, 11 | taps 9, 10 |
| the pair's gain, transistors (pre-stage) | 153.5 tenths | 128.7 | 172.5 |
| the pair's gain, the model's curve | 144.0 | 107.2 | 168.4 |
| K_int at 2.0 GHz, transistors / model | 799 / 751 MHz/V | 709 / 597 | 856 / 827 |
| pc, transistors (the logic's rule) / the model's cold start | 9 / 10 | 11 / 14 | 7 / 8 |

The ring bench's own secant at 2.0 GHz (its points at v2g -+ 0.05 V) reads 790.6 / 683.4 / 856 MHz/V (its header).

**Cause.** Four points over 0.6 V of vint do not hold the band's curve where the trim reads it: the parabola's slope
at v2g lies 6% (typical) to 16% (slow) under the points either side of it, so the model's trim reads a smaller gain
and takes a larger pc than the logic would on the transistors.

**Fix.** The band of 2.0 GHz is the parabola through the ring bench's three points about its crossing (v2g - 0.05,
v2g and v2g + 0.05 V: "The loop model", the tuning curves). On the ring with the band capacitors of the slowest
band's placement the model's trim then reads 149.95 / 121.86 / 175.2 tenths at typical / slow / fast, against
the transistor ring's 149.47 / 122.52 / 179.75 at the bias block's taps, and both take pc 11 / 15 / 9 with
TRIM_NUM's reset value 2300 (the model bench and the loop bench, signoff sim at each corner, 2026-12-23,
schematic; failure note "The trim left the loop peaking 1.69 dB at fast"). The 2.5% left at fast is the two
decks' difference (the ring bench's load cells and settles), not the curve's form.
