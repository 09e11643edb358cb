# Loop pump deck: no operating point with vint held at the calibration's 0.63 V

**Seen.** The loop bench's pre-stage deck of the pfd and both pumps driven as the top drives them
(`benches/loop_pump.sp`: bias, refbuf, pfd, cp_int, cp_prop, lf, the divider chain with its CML stand-in, ref2cml and
the top's vbcs load) started from its operating point with vint held by `.ic`. At vint 0.6 V and pc 8 it converged
(typical, 2026-12-21, schematic; development runs of the deck's first form, which is not in the project); at the calibration's 0.6296 V and pc 9 the transient's operating point failed:
"The temperature limiting function received NaN" in an HBT's self-heating, then dynamic and true gmin stepping and
source stepping failed, and the run ended with no waveform. The same circuit's operating point without the `.ic`
(the `op` command) converged by dynamic gmin stepping.

**Cause.** Not isolated further: the operating point of this circuit, with some 300 HBTs of the chain, ref2cml and
the vbcs load's stand-ins and the node vint held, is reached by Newton's method at some held voltages and not at
others (as the ring bench's was: the note "Ring bench: no operating point at the slow and fast corners").

**Fix.** `.option rshunt=1e12` (1 TOhm from every node to ground, the ring bench's simulator aid): the operating
point with vint held at 0.45, 0.52, 0.60, 0.6296, 0.65 and 0.70 V (pc 0 to 15) converged at typical (the deck's
operating point alone, 2026-12-21). On vint it draws 0.63 pA, a hundredth of the ladder's 0.07 nA of leakage that
the deck measures, and nothing that the static error reads (0.006 aC a cycle against cp_int's 21 uA).
