# Logic: a trim just outside pc's range failed the calibration

**Seen.** The trim sets (4 + pc) = round(TRIM_NUM / gain); where that fell outside 4..19 the logic went to
cal_fail, and the slow corner's trim already chose pc 15, the top code (the model bench at slow, the whole run of
0ff4e81: "The loop model", Results). A ring whose gain sat a few per cent lower there would have failed its
calibration and kept its outputs off, though a loop at pc 15 would still lock with a bandwidth a little low.

**Cause.** The range check took any quotient outside 4..19 as a failure; nothing told a quotient just outside
from one far out.

**Fix.** (logic/opphase_ctrl.sv; "The logic: opphase_ctrl", The sequence, step 3.) pc is clamped to 0 or 15 and
CAL[13] set; cal_fail stays for a gain far out, where the clamp would leave (4 + pc) x gain, which the trim's rule
makes the bandwidth go with, more than 25% from TRIM_NUM (the specification's bandwidth row is 2 MHz within 25%):
TRIM_NUM / gain below 3.2 or above 23.75 (CAL[15]). In the unit bench (tests/logic/tb_ring.sv, Icarus, RTL,
2026-12-21) a ring at 0.55 of the nominal gain read a gain of 91 (1958 / 91 = 21.5) and locked at pc 15 with
CAL[13]; TRIM_NUM 540 at the nominal gain (162: 3.33) locked at pc 0 with CAL[13]; a ring at 0.45 of the gain (74:
26.5) and TRIM_NUM 480 (2.96) failed with CAL[15].
