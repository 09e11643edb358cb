# Logic: a phase jump of 4 or 5 tenths never set loss of lock

**Seen.** In the third review's Icarus runs on code streams, a jump of the phase never set loss of lock: the
unwrap reads +6 tenths as -4, so one jump moves the accumulator by 5 tenths at most, and loss of lock needed
more than 5. Around a loop (the unit bench's behavioural ring) a jump of more than 5 tenths is seen as the loop
pulls the phase back, but one of 4 or 5 tenths (200 to 250 ps) is not: the accumulator moves 4 or 5 and returns.

**Cause.** Loss of lock judged only the phase's distance from its tracked value (more than 5 tenths), and the MPD
reads the phase modulo a ring period, so a jump reads at most 5 tenths at once.

**Fix.** (logic/opphase_lock.sv; "The logic: opphase_ctrl", Detectors, which says what loss of lock detects and
what not.) A jump is a loss of lock: a change of `JUMP_STEP` = 4 tenths or more between two consecutive samples,
one sample's step or two added (a locked loop moves its phase well under a tenth a cycle). Every jump of the ring
against the reference of 4 tenths (200 ps) or more now flags it, 4 to 6 at once and 7 to 10 through the loop's
return; 3 tenths and less do not. Checks that fail on the fault: tests/logic/tb_lock.sv (jumps of 4, 5, 6 and -4
tenths in one sample, and split over two) and the unit bench's ring (jumps of 4, 5 and -4 tenths: loss of lock
within 0.1 us). With the fault planted (no jump detector; a patch whose first line is "deliberate test bug",
applied with `patch -p1` to a copy of the tree outside it, 2026-12-22, RTL): 9 of those tests failed, every jump
of 4 to 6 tenths held as lock.
