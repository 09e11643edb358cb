# Loop bench: the calibration stopped at the slow corner, before its pieces

**Seen.** In the sign-off trial of commit f2b8d21 with the loop bench in the run (`.ci/run` in a clean clone,
2026-12-21, transistor schematic and model), the bench's slow corner stopped after its block benches with "the
calibration locked at 12.5 us, too late to read its state": no piece ran, and the slow corner gave no loop figure.

**Cause.** The bench's calibration is the model's cold start with the logic (band search, bandwidth trim, lock),
from which the pieces take the band, pc and vint of 2.0 GHz. Its reference ran to `CAL_STOP`, 14.3 us, and the
state is read over the 2.2 us after the lock, so that a lock later than 12.1 us was refused. At slow the model
locks at 12.4 us after its reset's release (the model bench's lock_time_us in the same trial, and 12.4 again in
`signoff sim` of the bench model at slow on commit 0bbd6f7's blocks, 2026-12-21): the stop was set from the typical
corner's lock (about 9 us) and left the slow corner 0.4 us short.

**Fix (commit b6e2fe1).** The calibration's reference runs to the model bench's own stop, 16.005 us
(sim/loop_bench.py, CAL_STOP = model_bench.T_STOP), so that a lock up to 13.8 us leaves its 2.2 us to read: 1.3
us of margin at slow. The cold start to 16.3 us took 31 to 35 s of CPU (the bench's development runs of
2026-12-21); the refusal stays, now naming the stop.

**After.** The bench's calibration at slow (commit 64e03f2, `signoff sim` at slow with its own pre-stage,
2026-12-21, model) locked at 12.40 us and the three pieces ran (`docs/loop-bench.md`, The bench today).
