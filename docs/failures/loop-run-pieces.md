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

## The two-piece bench was still 170 CPU minutes a corner, and its piece B did not start settled

**Seen.** The two-piece bench of commit 79a5471 took 62.1 (A) and 57.0 (B) CPU minutes for its pieces, 11.7 for
the probe and 36.6 for the block benches and the calibration at typical (2026-12-21): about 170 a corner against
the 120 that CI's share gives it (360 for three). Its piece B read a lock error at the limit (20.0008 ps).

**Causes.**
1. Piece A was 42 edges long because its start, with vprop on vcm, left the loop's middle mode (105 ns at
   typical) a share: 27 edges to 12 ps whatever the ring's offset (the linear model at typical).
2. The probe was a third run from the supply ramp (99 ns of the whole top) only to time the ring.
3. Piece B started from the calibration's state, which is not settled: the calibration's cold start locks while
   its slowest mode (0.7 us at typical, 1.3 us at slow) still moves, so its mean vprop - vcm over the span after
   lock is not the locked loop's. At slow it read -9.4 mV where the settled model holds +0.05 mV, and the model
   run from that state went to -96 ps before it turned (the model alone at slow, 2026-12-21; at typical, with
   +1.0 mV, the transistors' piece B drifted 16 ps over its ten edges before the step, lock_err 18.84 ps, in the
   development run of the tree before this fix, 2026-12-21).

**Fix.**
1. Piece A starts on the fastest mode's eigenvector (sim/loop_run.py, fast_start): E0_PLAN of error, the ring's
   offset from vint alone and vprop - vcm in the ratio of that eigenvector (at typical -76 ppm and +96 mV for 300
   ps), so that the two slower modes get no share and the error falls with the fast mode alone. The deck sets
   vprop - vcm with a bench charge pulse into vprop in the 1 ns before div5's release (Bkick, 0 A outside it).
2. Each piece trims its own vint: at tmeas (90 ns) the deck times the ring (the least-squares period of its
   crossings over 72 to 90 ns) and puts C_int x (planned offset - timed offset) / K_int on vint in 1 ns (Btrim). No
   probe run.
3. Piece B starts from the model's settled state: a 300-edge run of the model from piece A's start gives the error,
   vprop - vcm and vint it settles to.
4. The timeline is set by the rows: A, 11 edges of pull-in, 4 edges under 20 ps, the reference stopped for 8; B,
   the ten edges before the step and the step's 20 (the power and the spur over B's ten).

**After.** The development run at typical of this bench with the fixes 1, 2 and 4 (`signoff sim` with the block
benches' parameters from the model bench of the whole run of 5b7cd48, transistor schematic, 2026-12-21): piece A's
error at its edges was 344.5, 233.1, 151.2, 98.4, 63.4, 40.7, 26.7, 17.4, 12.1, 8.4, 6.2, 5.1 ps and then 3.9 to 4.2 ps
(a ratio of 0.65 an edge: the fast mode's 23 ns), lor 3.06 periods, min_pulse 49.13%, 68.16 mW; its start error
came 44.5 ps above the planned 300: the deck had counted 48.6 ps of phase that the kick would add to the ring
before fb's first edge, and fb's edge moved by 3.5 ps (the ring follows vprop - vcm some 3 ns late, and fb's
first edge is launched 3.5 ns after the kick's middle); the deck now counts only the trim's phase there. vprop -
vcm at the first edge read 94.2 mV against the planned 95.8. Piece A took 34.3 CPU minutes, piece B 40.4; B, from
the calibration's state (the fix 3 was not in that run), drifted 16 ps over its ten edges before the step.

## At 10 ps steps the fast corner's pieces would have ended past CI's 120 minutes

**Seen.** The clean-clone `.ci/run` of commit 9e4d86a (2026-12-21, stopped after 13 minutes, before its end) started the
model bench's three corners, the pump bench's three and the MPD bench's typical and slow corners (eight runs,
signoff's order follows the rows of the locked limits, in which the loop's come after those), and no loop corner.
With the loop's corners started as runs end (the pump bench's at about 15 minutes, the model bench's at about 30),
the fast corner's block benches (its ring bench 23.5 CPU minutes) and its piece B (59.2 CPU minutes at 10 ps in
its development run) would end near 120 minutes, before the faults run.

**Fix.** The pieces step at most 20 ps (benches/loop.sp, its header gives the cost and the accuracy): a 30 ns run
of the deck's circuit took 103 s of one core against 176 s at 10 ps (typical, 2026-12-21). The ring's offset that
the coarser step adds (about 0.4% slow) is taken out by each piece's vint trim, whose refusal moves from 20 to 30 mV.

**After, and undone.** In that run (the clean-clone `.ci/run` of d7d7f33, 2026-12-21) two of the four pieces that
ran at 20 ps stopped on "Timestep too small" in the bias block's reference HBTs (xbias.xq0 at typical, piece B,
98.6 ns; xbias.xq1 at slow, piece A, 138.5 ns), each just after the reference's first edges; signoff had started the
loop's corners at 23 and 38 minutes. The step is back at 10 ps (commit after d7d7f33) and the bench back out of
the run until its time fits (signoff/pending, loop-run-time).

## The run's time is set by the fast corner's start and its longest piece, not by the step

**Seen.** signoff starts a bench's runs in the order of the locked limits' rows, a run a core: the model bench's
three corners, the pump bench's three and the MPD bench's typical and slow corners take the first eight cores,
and the loop's fast corner starts at the fourth of those runs' ends: at 38 minutes in the clean-clone `.ci/run` of
d7d7f33 (2026-12-21). From there its block benches (its ring bench alone 23.5 CPU minutes at fast, and 1,920 s of
wall time inside the model bench of the whole run of adb09e8, on a loaded machine), its calibration and plan
(about 4 minutes) and its longer piece (B, 59.2 CPU minutes at 10 ps in its development run of 2026-12-21) end
near 128 minutes, and the faults run after the rows (7 minutes in the run of adb09e8). With no block benches at
all the same corner would end near 38 + 4 + 60 = 102 minutes, and CI (with its 4 minutes of tests and the faults)
near 113: the start and the longest piece alone are past the 90 minutes that leave room for the jitter bench, the
drawn ring and the flow.

**Tried: 20 ps again, with the sampler's degenerated latches** (a copy of commit 1b9642b's tree with the deck's
step at 20 ps, `signoff sim` of the loop bench at fast with the block benches' parameters from the model bench of
the whole run of 5b7cd48, 2026-12-21): both pieces stopped on 'Timestep too small' naming the bias block's xq1 (A
at 246.85 ns, B at 362.03 ns), after 'singular matrix' warnings at an output buffer's node (xb0.ee1), as at d7d7f33. The MPD bench at 20 ps (a copy of the same tree,
`signoff sim` at fast, 2026-12-21) stopped at 86.96 ns on a time step. The machine's trap notes ask for 50 steps a
cycle where a run times a frequency (10 ps at 2.0 GHz), which every loop and MPD figure does: the step stays at
10 ps.

**What would fit.** Piece B holds the rows' 30 edges (ten before the step, the step's twenty) after 94 ns of start
from the supply ramp; 394 ns at about 9 s of one core a simulated ns at fast is the floor at 10 ps. A start in a
fraction of those 94 ns (the bias block, vbcs, the replica loop and the HBTs' heating settling from the ramp: a
product change of the bias block, with the ring's bias rework) and a loop bench whose block measurements take no
ring bench (the band of 2.0 GHz, K_int and K_prop from a short ring run) are the two levers; neither is made yet.
