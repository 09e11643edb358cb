# Loop bench: piece A's start missed its fast mode at the fast corner

**Seen.** In the sign-off trial of commit f2b8d21 with the loop bench in the run (`.ci/run` in a clean clone,
2026-12-21, transistor schematic), piece A's error at the fast corner went 286, 138, 52, 4.7, -19.5, -32, -37, -39,
-38 and -25 ps (its 15th edge): lock_err_ps 32.24 over its four-edge window, the row's 20 missed. The start was
planned on the fastest mode's eigenvector of the loop's three-state linear model, so that the error would fall
with that mode alone (17 ns at fast). The bench of commit 5eb3624 (three pieces, A with 18 edges of pull-in and a
ten-edge window, the same start; `signoff sim` at fast with the model's parameters from the model bench's block
benches on the same blocks, 2026-12-21, schematic) did the same: 290.5, 142.6, 56.3, 8.9, -15.5, -28.3, -33.4,
-35.3 ps at edge 7, then back over the 176 ns mode to -14.3 ps at the window's first edge (edge 18) and +0.2 ps
at its last: lock_err_ps 14.27 (met), its window's drift 14.6 ps.

**Cause.** Read from that run's errors, fitted with the linear model at the plan's values from the start the
run measured (the error at its first edge, vprop - vcm at it, 121.9 mV against the plan's 124.2):
1. The plan's three states leave out a lag: the ring follows vprop - vcm through v2i_prop and the ring's tail
   some 3 ns late (the deck's kick at typical moved fb's first edge by 3.5 ps where its share at once would have
   been 48.6 ps: docs/failures/loop-run-pieces.md). A first-order lag of 3.4 ns in the proportional path, the
   plan's gains otherwise, fits the run's 28 edges to 4.4 ps rms (26.8 ps with none; a K_prop 1.20 times the
   plan's, the best single gain instead, 7.3 ps). The lag's phase makes the kick's pull-in overshoot, and the
   overshoot is a share of the slow modes (176 and 343 ns at fast).
2. The proportional path's small-signal gain is lower than the plan's: the same fit with I_prop free gives 0.64
   of the pump bench's I_prop and a lag of 3.6 ns, 0.46 ps rms; piece B's step of the same run (its 20 edges, each
   from its pre-step value) fits the linear model with I_prop, K_prop or rp at 0.65 of the plan's (0.69 ps rms),
   where the model on the same timeline follows the plan's values (its step's error 5.9 ps after 20 edges against
   the transistors' 13.4). Neither box of a few per cent holds a 36% error; where it comes from (the pumps
   pulsed by the PFD as the top drives it, which no block bench does) is open.

**Fix (commit 64e03f2).** The plan's linear model has the lag as a fourth state (sim/loop_run.py, lag_matrix;
PROP_LAG 3.5 ns from the fit above, until the pre-stage measures it), and A's start is where that model's two
slowest modes get no share, with the kick's lagged share at the first edge as the deck leaves it (lag_start). Its
envelope takes the lag 1 ns either way beside the gains' 5% and the ring's 50 kHz; A's pull-in is 20 edges, set by
that envelope at the three corners (`docs/loop-bench.md`, The start's pull-in). The model on B's timeline starts
settled at B's first error (sim/loop_bench.py, model_comparison), so that the agreement compares the two loops'
steps, not the model's walk from a state that is not its own (17.26% in the run of 5eb3624, 14.00% for the same
transistor run with the model so started).

**After.** The bench of commit 5821c1e at fast with its own pre-stage (`signoff sim`, 2026-12-21, schematic):
piece A's error 293.5, 166.6, 91.2, 48.4, 25.2, 11.4, 4.4, 0.3, -1.2, -2.3 ps (edge 9), then within 2.3 ps; its
window 1.1 to 2.3 ps (lock_err_ps 10.59, B's; A's drift 0.78 ps); agree_pct 14.22. At typical and slow (commit
64e03f2) A's window drifted 0.23 and -0.04 ps (`docs/loop-bench.md`, The bench today). The proportional path's
low gain at fast is not explained (open).
