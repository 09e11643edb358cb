# V-to-I: the control path carried 21 ps of jitter

**Seen.** The v2i_noise bench (`.noise` of the current at ictl, the V-to-Is with the bias block and the ring,
band 0, as their load; through the locked loop's 1 - H at the design values, 10 kHz to 50 MHz) on the blocks
of the first loop (commit d2c7b42), typical corner, schematic, 2026-12-19: ctl_rj_ps 21.41 (v2i_prop 19.28,
bias 7.73, v2i_int 5.17 ps). The current noise at ictl was 92.7, 26.2, 8.9 and 5.7 pA/rtHz at 10 kHz,
100 kHz, 1 MHz and 10 MHz; the largest sources were v2i_prop's diode XMPb on ib_v2i (12.6 ps, mostly
flicker), its nmos mirror XMNb/XMNo (7.7 and 7.9 ps), the bias block's emitter resistor of the ib_v2i sink
XREv (7.0 ps, white) and the fixed current XMPc (6.2 ps).

**Cause.** 60 uA of the 75 uA of ictl were copies of ib_v2i through 0.5 to 1 um^2 mirrors with no degeneration:
the sink's own noise (4kT/RE with 0.26 V across RE) and every mirror device's flicker were multiplied up to
ictl, and nothing filtered them. The pair's output went through two more mirrors (XMNb/XMNo, XMPd/XMPo), each
adding its own noise at the output's current.

**Fix.** v2i_prop: the fixed current is one degenerated pmos (1.04 V of rppd) whose gate sits on a 7.3 kHz
rhigh/cap_cmim filter fed by a buffered copy diode, so the bias block's and the reference chain's noise stop at
the filter; the pair's output feeds ictl directly from 5 uA tails. v2i_int: a 1/4 mirror (the transconductor at
four times the gain, its noise power divided by four) with 0.56 V of degeneration, its diode buffered so that
the cascode keeps its headroom. Same bench after the fix (commit e9e68ad, schematic, 2026-12-19): ctl_rj_ps
3.08 at typical, 3.57 at slow, 2.66 at fast; the noise at ictl 17.0, 1.75, 1.28 and 1.27 pA/rtHz at the same
offsets. With the bias block of commit 3868b1b (a bandgap reference): 3.27 ps at typical, 3.68 at slow, 2.90
at fast, the bias block's share 1.20 ps (0.68 before), reaching ictl through the pair's unfiltered tails.
Still above 2 ps: see the note on the control path's thermal floor.
