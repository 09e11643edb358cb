# Logic: the capture's word a cycle old, and a capture case that three slips passed

**Seen.** The capture stored the accumulator as it stood before the clk period's two samples were added, so
that its word left out the sample that showed the new reference cycle: each word was the reference cycle before
the one it counted (in lock the falling-edge sample, which has the new code, came a period later). And three
slips in the capture passed the logic bench's capture case: the decimation ignored (a word every reference
cycle), the capture wrapping at 256 words (the write pointer's eighth bit not stopping it), and the write pointer
not cleared at a start.

**Cause.** The case ran one capture, at D = 1, and compared its words with the accumulator's course at whatever
alignment fitted best from the tone's start to the run's end: a decimation ignored is no change at D = 1, a
capture that ran 256 words and kept its last 128 fits the course 128 edges later, and a pointer left from a
capture before shows only in a second one.

**Fix.** The logic stores the accumulator with the period's two samples added (logic/opphase_ctrl.sv,
acc_b16). The case (sim/logic_bench.py) runs two captures in one run, D = 3 and then D = 1, reads CAP_CTRL with
each (done, not busy, D - 1), and compares each capture at one edge in D within 2 edges of the alignment that its
start gives (the start's clk cycle from the host's own count: the lock flag's rise, or the last byte before it).
In the case at commit 5af1b1f (2026-12-21, model, the parameter file of that commit) both captures matched to
0 tenths at +0 edges; each slip, a throwaway edit of logic/opphase_ctrl.sv in a scratch copy with the same
case, failed it: the decimation ignored 1 failure (the first capture 7 tenths off at its best alignment), the
capture wrapping at 256 words 4 (both CAP_CTRL reads busy, the words 4 and 6 tenths off), the pointer not
cleared 2 (the second capture busy when read, 6 tenths off). None of the slips is kept as a fault: the logic's
fault stays the unwrap's sign.

**Since.** The word with the period's two samples added was still a cycle old when the falling-edge sample
showed the new count first, and the capture dropped cycles below 2.0 GHz: the notes "Logic: the capture's word a
cycle old when the falling-edge sample came first" and "Logic: the capture dropped reference cycles below 2.0
GHz" (logic/opphase_regs.sv, 2026-12-22); the logic's fault became the first of these.
