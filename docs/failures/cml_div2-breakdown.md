# cml_div2: clock pairs above 1.4 V collector-emitter at the operating point

**Seen.** The div2 bench, given a figure for each HBT's largest v(c) - v(e) over its five frequency runs (each
from the operating point) and its idle run, read for the cell of the first loop with its vbcs tails on
npn13G2v (2026-12-19, transistor schematic), both stages:

| device | typical | slow | fast |
|---|---|---|---|
| XQcm2, XQcs1 (clock pairs, npn13G2) | 1.40 V | 1.32 V | 1.42 V |
| XQfp, XQfn (clock followers, npn13G2) | 1.28 V | 1.18 V | 1.34 V |

The largest stood at the operating point, where one side of each clock pair is off for good, as it is when
the ring stops; the steady switching at 2 GHz read 1.27 V at typical. The stand-in for the ring takes an npn13G2v tail (0.4 V
input); with an npn13G2 tail on vbcs, as before, its swing was about 12% lower.

**Cause.** The clock pair's off side leaves its upper pair's emitter node (em or hm, es or hs) with no
current; the node floats up towards its base less the Vbe of a leakage current, about 0.45 V above its level
when on. The followers' Vce is the input's distance below vdd25 plus a Vbe, 1.4 V at the fast corner for a
0.45 V input.

**Fix (blocks/cml_div2.sp).** An rhigh of 10 kOhm between the two upper emitter nodes of each latch: the off
side carries a bleed of a few per cent of the tail, limited by itself (its voltage is the difference of the two
Vbe). The bleed's pair works against the holding pair with those few uA; the swing at slow went from 402 to
386 mV (scratch runs of the div2 bench). A shared collector drop for the two followers (rppd 0.75 kOhm, 0.15 V
at their 200 uA), decoupled to vdd25 by 300 fF of cap_cmim.

**After.** The div2 bench (2026-12-19, transistor schematic, both stages):

| device | typical | slow | fast |
|---|---|---|---|
| XQcm2, XQcs1 | 1.18 V | 1.08 V | 1.24 V |
| XQfp, XQfn | 1.11 V | 1.04 V | 1.17 V |
| every npn13G2 (vce_max_v) | 1.18 V | 1.08 V | 1.24 V |

The division: s1_ratio and s2_ratio 2.000 at 1.5 to 3.5 GHz at every corner (1.9997 to 2.0000), swing_mv 432, 386, 469, idle_toggles 0, 0, 0.

