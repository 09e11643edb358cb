# Logic: lock chattered at small steady offsets

**Seen.** In the third review's Icarus runs, lock was accepted at steady offsets up to about 0.31 MHz, but the
locked state held only up to 0.156 MHz: at 0.2, 0.25 and 0.3 MHz of steady offset the lock flag and loss of
lock cycled 7, 15 and 21 times in 80 us.

**Cause.** Lock accepts a count of 64 reference cycles whose phase ends within a tenth of its start, which with a
tenth of quantisation is a drift under 2 tenths a count (0.31 MHz). In lock the tracked value stepped one tenth
a count towards the phase, so a drift of 1 to 2 tenths a count (0.16 to 0.31 MHz) fell behind by up to a tenth
each count and lost lock once the lag passed 5 tenths; the loop then locked again: the loss threshold lay
inside the acceptance's.

**Fix.** (logic/opphase_lock.sv; "The logic: opphase_ctrl", The sequence, Lock, and Detectors.) In lock the
tracked value steps up to `LOL_TRACK` = 3 tenths a count towards the phase (all the way for a smaller move), so
the locked state follows every drift that lock accepts and more: up to 3 tenths a count (0.47 MHz at 64
cycles), and loses lock beyond it. A steady offset between 2 and 3 tenths a count holds lock. Checks that fail
on the fault: tests/logic/tb_lock.sv (opphase_lock alone on steady drifts of 0.5 to 5 tenths a count) and the
unit bench's ring (tests/test_logic_unit.py: steady offsets of 0.2, 0.25 and 0.3 MHz from the loop's closing,
the flag once and no loss in 30 us; a drift of 0.4 MHz from lock on, held; one of 0.6 MHz, lost within eight
counts). With the fault planted (the tracked value one tenth a count; a patch whose first line is "deliberate
test bug", applied with `patch -p1` to a copy of the tree outside it, 2026-12-22, RTL): 10 of those tests
failed, tb_lock's drifts of 1.5 to 3 tenths a count losing lock and the ring's steady offsets each losing it.
