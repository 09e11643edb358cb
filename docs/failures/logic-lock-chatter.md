# Logic: the lock flag chattered on the loop's own settling

**Seen.** In the model's cold start at the typical corner (the model bench in the whole run of f831946; the
README's cold-start plot, model) the lock flag rose near 9 us after the reset's release, fell near 11.3 us and
rose again near 11.8 us: the loss-of-lock detector fired while the loop still settled, and the model bench's
`lock_time` read the first rise. In the logic bench's cold start (its fixed typical parameter file, commit
dfa7aad, 2026-12-21, model) the accumulator's phase, sampled at the reference edges, went from 53 tenths at 8.02
us to 48 at lock (8.56 us) and on to 46 by 9.8 us: the slow mode of the loop moves it 5 to 7 tenths after the loop
closes, at a rate that falls off over some 2 us.

**Cause.** Lock needed only 64 cycles inside +-2 tenths of a value (a drift of up to 4 tenths over the count, 0.63
MHz), so it came while the slow mode still moved the phase; loss of lock then judged the phase against its value
at lock, with 5 tenths of room and nothing to follow a drift, so the rest of the settling (more than 5 tenths
where the loop closed farther from its end state) crossed it.

**Fix.** (logic/opphase_ctrl.sv, "The logic: opphase_ctrl", The sequence, Lock.) Lock once the phase has stopped
moving: the count must also end within 1 tenth of its start, or it starts again. Loss of lock with hysteresis: in
lock the reference value steps one tenth towards the phase at the end of each count, and the loss is the phase
more than 5 tenths from it. The lock count became CTRL[14:12] (64 x 2^c, reset 64). The model bench's
`lock_time` (model/figures.py) is now the lock that stays: the flag's last rise from which it stays high to the
reference's stop, and it fails when no lock stays. In the logic bench's cold start the flag rose once, 9.741 us
after the release (it had risen at 8.460 us), and stayed; the unit bench holds lock through a drift of 1 tenth a
microsecond for 11 us and flags the loss of a drift of 4 tenths a microsecond 2.2 us after it starts.
