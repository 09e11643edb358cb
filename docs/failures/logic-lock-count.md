# Logic: a 16-cycle lock count flagged lock while the loop still settled

**Seen.** To let the transistor loop run (0.96 us) see the lock flag inside its lock window, the lock count
`LOCK_CYC` was cut from 64 to 16 reference cycles in a working copy. In the loop bench's calibration (the loop
model's cold start with the logic, typical corner, the blocks of b5ef33a, 2026-12-20, model) the logic then
flagged lock 8.3 us after the reset's release, dropped it near 9.5 us (the phase had moved more than the loss-of-
lock window from its value at lock while vint still rose from 0.559 to 0.569 V) and flagged it again near 10 us.
The calibration, which reads the locked state from the first lock on, stopped: "the ring's phase at the reference
edges moves 1.36 cycles: not locked".

**Cause.** Sixteen cycles inside +-2 tenths bound the frequency error only to 2.5 MHz (0.125%); the loop's slow
mode (about 0.7 us at typical) still moves the phase by more than half a ring period after that, so the flag
came before the loop had settled and the loss-of-lock detector then fired on the loop's own settling. With 64
cycles (0.63 MHz) the same cold start locked once, 9.91 us after the release, and stayed locked.

**Fix.** `LOCK_CYC` stays 64 (logic/opphase_ctrl.sv, docs/logic.md unchanged). The loop bench's lock window
then lay before the logic's flag could rise from the preset state. Commit 7568b3e lets the run settle 77 edges
before its lock window, so that the flag (edge 77 to 79 in the model on the bench's timeline) comes inside it; the
run is then 1.23 us, too long for CI (the loop bench's run time: signoff/pending, loop-run-time).

## The flag after the lock window at slow

**Seen.** In the loop bench's development runs of commit 74744b1 (2026-12-20, transistor schematic, the logic
through d_cosim, vint trimmed by the probe run) the error settled at both corners (lock_err_ps 4.549 at typical,
8.803 at slow), but the lock flag rose at edge 83.0 at typical and 92.0 at slow, where the lock window is edges
77 to 86.

**Cause.** The count of 64 starts again whenever the accumulator's phase leaves +-2 tenths of its value at the
count's start; from a start error of 312 ps, pulled in by the slower loop at slow (its slow mode 1.0 us against
0.54 us at typical), the phase last left it at edge 28.

**Open then.** A longer settle (about 90 edges, a run of 1.36 us) would cover slow; a count that starts only once
the phase has stopped moving, or a shorter start error within the lock row's 250 ps, were the other ways.

**Since.** The logic flags lock once the phase has stopped moving (a count that ends within a tenth of its start:
commit 457341f; "The logic: opphase_ctrl", The sequence), and no loop row waits for the flag: CTRL[2] turns the ten
outputs on from the preset (commit dfa7aad) and the loop bench runs in two pieces (commit eee200a), neither 64
cycles long, so no transistor run shows the flag rise; the model's cold starts do (signoff/pending,
loop-lock-flag).
