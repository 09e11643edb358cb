# Loop bench: one run of 1.23 us did not fit CI, and a snapshot start did not run

Each figure names its run. All simulations are of the transistor schematic; none is of a layout.

**Seen.** The loop bench of commit 74744b1 ran the whole top for 1.23 us in one ngspice run a corner, after a
probe run of 81 ns: over two hours of one core at typical (149 minutes in its development run, 2026-12-20), past
CI's share for the bench (360 CPU minutes for three corners, no run over 60 minutes: the CI budget page).

**Cause.** The timeline was set by the logic's lock count (64 cycles inside its window before the lock flag, and the
outputs came on with the flag), not by the rows. The rows need a pull-in from 250 ps or more to under 20 ps with
a 10-cycle window, a 50 ps step with 20 cycles after it from a settled loop, and the reference stopped for 8
cycles with the outputs on; none of these needs the lock flag once the preset turns the outputs on (the logic's
CTRL[2]).

**Fix, in commit eee200a.** Two pieces side by side, each one run from the supply ramp on its own core: A, the
start error to its lock window (edges 32 to 41, then the run ends), B, the model's locked state, ten edges, the
step and its 20 edges, and 8 missing edges. CTRL_RESET sets CTRL[2], so the ten outputs run from the preset's
start: power and the spur are taken over A's lock window, min_pulse over both pieces from their first reference
edge. Commit eee200a had no probe run: each piece timed its own ring and its start error took the ring's miss
from the model's plan through the slow-mode rule (A's range 255 to 600 ps, B's the model's settled error +-40
ps).

**The ring's miss needs the probe back.** A development run of eee200a's piece B alone, on a shortened timeline
(6 edges, the step at edge 3; `sim/model_bench.py --loop` with the model's parameters from the model bench's
block benches at typical of the same tree, 2026-12-21), timed the transistor ring at 99 ns 174 ppm (347 kHz)
faster than the model's plan at B's vint (0.6307 V): the slow-mode rule asked for a start error of about -105 ps
and the piece held it at its range's end, -28.3 ps (the slow mode then has a share of the start). The same miss
puts piece A's start error near 183 ps, under its range's 255 ps. Commit 79a5471 runs a probe of piece A to its
preset check (99 ns, the ring timed there) before the pieces and moves both pieces' vint by the miss over
K_int (0.46 mV for 347 kHz at 749 MHz/V). Why the top's ring runs faster than the ring bench's curve says
was not found; the outputs, on from the start now, load the ring otherwise than in the ring bench (its
first suspect).

**Tried and dropped: a shared start from a snapshot.** A start run of 70 ns (the deck of eee200a's parent tree
in development, logic bench parameter file, band 4, vint 0.5524 V, typical, 2026-12-21; 331 s of CPU, 389 s of
wall with eight other runs on the machine) ended with ngspice's `wrnodev`, which wrote 2946 `.ic` lines (every
circuit node, the HBTs' thermal nodes `t` among them; no device-internal node). A piece from those values did
not start: with KLU, `.ic` on some nodes (the first found: `xdut.xr2c.top2`, a node of rppd resistors alone)
stopped the transient at once with "doAnalyses: out of memory"; with the Sparse solver the operating point with
every node held went into gmin stepping and had not converged after 300 s; with `uic` (device-internal nodes at
0 V) the first time point failed ("Timestep too small; initial timepoint", an npn13g2v of the bias block). So
each piece still starts from the ramp.

**Found on the way: the start with the outputs on.** The same start run to 160 ns (a copy of the deck with the
run's end moved, the ring timed in 10 ns windows): the bias block's vbcs reached 0.96 V near 25 ns and the ring
rose from 1.31 to 1.94 GHz between 25 and 45 ns; it then fell by 0.22% (1.94407 GHz over 45 to 55 ns to 1.93979
GHz over 135 to 145 ns) while vcm recovered from 0.584 V to 0.5994 V: 380 ppm between 75 and 135 ns, 57 ppm
between 105 and 135 ns. The former window, 72 to 81 ns, read the ring there before the drift (about 1e-4 when
the outputs started off); the pieces time it over 90 to 99 ns.

**What is left.** Piece A is long because the loop's middle mode is slow: the linear model at typical (the
model bench's blocks in a development run of 2026-12-21: band 4, pc 10, vint 0.630 V, K_int 749 MHz/V) has
modes of 23, 111 and 675 ns; the slow-mode rule takes out the last, and 300 ps still needs about 33 edges to
come under 20 ps. Taking out the 111 ns mode as well needs vprop - vcm of some +50 mV at the first edge, which
the start cannot hold (it relaxes over rp x cp, 19 ns, while the ring settles). A start that settles in a few
ns (a faster bias start, or a start state that ngspice can load) would shorten every piece and would let A
start with that vprop; it is not done.
