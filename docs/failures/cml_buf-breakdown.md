# cml_buf: HBTs above 1.4 V collector-emitter, and the bench's stand-in that read them low

**Seen.** The buf bench, given a figure for each HBT's largest v(c) - v(e) over its toggle runs (the
operating point and every edge, enabled and disabled, at 2 and 3 GHz), read for the cell of the first loop
with its vbcs tails on npn13G2v (2026-12-19, transistor schematic):

| device | typical | slow | fast |
|---|---|---|---|
| XQi1/XQi2, input followers (npn13G2) | 1.27 V | 1.14 V | 1.36 V |
| XQcm2, master clock pair (npn13G2) | 1.33 V | 1.18 V | 1.42 V |
| XQcs1, slave clock pair (npn13G2) | 1.37 V | 1.21 V | 1.45 V |
| XQa2, output gate's lower pair (npn13G2) | 1.33 V | 1.18 V | 1.43 V |
| XQe1/XQe2, enable tails (npn13G2v) | 2.30 V | 2.18 V | 2.41 V |

The architecture page holds every npn13G2 at or below 1.4 V; the kit's npn13G2v model states a vce_max of
2.2 V and is modelled for Nx = 1 to 4, and the output tail was one Nx=6 device.

Before the bench's stand-in for the ring took its tail from an npn13G2v, it was an npn13G2 on vbcs, whose
reference diode is an npn13G2v: the tail ran about 12% low, the input swing with it, and the followers read
1.21 V at typical instead of 1.27 V. A stand-in on vbcs takes the kind of device the architecture page gives
every tail on vbcs.

**Cause.** Three different ones.
- The followers' Vce is the input's distance below vdd25 plus a Vbe: 1.4 V at the fast corner for the 0.45 V
  swing the architecture page allows.
- In each latch and in the output gate the clock (or phase) pair's off side leaves its upper pair's emitter
  node with no current; the node floats up towards its base less the Vbe of a leakage current, about 0.45 V
  above where it stands when on, and the off transistor of the lower pair carries the difference.
- An enable tail switched off in its emitter leg has its collector at vdd25; at turn-on its current starts
  before its load has pulled the collector down.

**Fix (blocks/cml_buf.sp).**
- A shared collector drop for the two followers (rppd 0.75 kOhm, 0.15 V at their 200 uA) decoupled to
  vdd25 by 300 fF of cap_cmim; with 100 fF the inn input's load rose 6% at fast, with 300 fF 2.5%.
- An rhigh between the two upper emitter nodes of the master (20 kOhm), the slave (10 kOhm) and the output
  gate (40 kOhm): the off side carries a bleed of a few per cent of the tail, limited by itself, and its node
  stands about 0.1 V above its on level. 10 kOhm at the output cost 13 mV of swing at typical (the bleed
  flows through a load); 40 kOhm costs 4 mV.
- An npn13G2 cascode (base on vdd25) on each enable tail: its collector stays one Vbe below vdd25.
- The output tail is two Nx=3 npn13G2v.

**After.** The buf bench (2026-12-19, transistor schematic, the fix above):

| device | typical | slow | fast |
|---|---|---|---|
| XQi1/XQi2, input followers | 1.12 V | 1.00 V | 1.19 V |
| XQcm2 | 1.04 V | 0.95 V | 1.10 V |
| XQcs1 | 1.05 V | 0.95 V | 1.10 V |
| XQa2 | 1.04 V | 0.96 V | 1.09 V |
| XQe1/XQe2 (npn13G2v) | 1.87 V | 1.88 V | 1.89 V |
| XQk1/XQk2, the enable cascodes | 0.77 V | 0.69 V | 0.83 V |
| every npn13G2 (vce_max_v) | 1.12 V | 1.00 V | 1.19 V |

The pulses and swing: min_pulse_pct 49.08, 48.53, 49.41, swing_mv 364, 317, 405 (typical, slow, fast).

