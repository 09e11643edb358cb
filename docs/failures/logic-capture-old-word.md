# Logic: the capture's word a cycle old when the falling-edge sample came first

**Seen.** The third review drove the logic in Icarus with thermometer-code streams of its own and compared it
with the model's MPD (model/mpd.py) on the same codes. At 2.02 GHz, 272 of 3,371 reference cycles (8.1%) stored
the previous cycle's phase in the capture: in each, the falling-edge sample was the first to show the new
reference count, 0.05 to 0.84 ns after the reference edge, before q had settled. The logic's own 32-cycle
readings taken from the capture's words were then worst 1.44 MHz off, 84.7% of them within the 0.3125 MHz of
their quantisation, against 0.19 MHz and 100% for the model on the same clean codes. The logic bench's capture
case passed it, and passed the capture's older slip too (the accumulator before the period's samples, every
word a cycle old): its captures ran in lock, where the phase moves under a tenth a cycle, and it searched the
alignment within 2 edges.

**Cause.** The capture stored, in the clk period whose samples showed a new reference count, the accumulator with
both samples added (acc_b16). That holds a settled code when the rising-edge sample shows the count first (the
falling-edge one, half a period on, has the new code), but when the falling-edge sample shows it first the
period has no later sample: the word holds that sample's code, which is the one before if the sample came less
than 0.84 ns after the edge. In lock the reference edge sits at clk's rising edge, so the case never arises;
with the ring off 2.0 GHz the reference's edges slide through both samples' times and it does.

**Fix.** (logic/opphase_regs.sv; "The logic: opphase_ctrl", Registers.) A cycle's word is the accumulator just
after the sample that follows the first one to show its count: acc_b16 when the rising-edge sample was first,
acc_a16 of the next period (its rising-edge sample added) when the falling-edge one was. Checks that fail on the
fault: the unit bench tests/logic/tb_capture.sv (tests/test_logic_modules.py: a ring 1.5% below and 1% above
2.0 GHz with a modulated phase, the words against the code's known course in closed form at the alignment the
start's write gives, no search) and the logic bench's capoff case (a capture of a ring 1.5% below 20 times the
reference, consecutive words 2 tenths or more apart). With the fault planted (the word of a cycle first seen by
the falling-edge sample taken just after that sample; a patch whose first line is "deliberate test bug",
applied with `patch -p1` to a copy of the tree outside it, 2026-12-22, RTL): tb_capture at D = 1 9 of 127 words
wrong at 1.5% below (8 of them a cycle old) and 7 at 1% above (6), every case of it failing; the logic bench's capoff case in
such a copy of commit 317cff1 (`python3 sim/logic_bench.py capoff`, 2026-12-22, model from the bench's fixed
parameter file; 33 s of CPU) failed: 9 of the 128 words a cycle old (two runs of 4 and 5, where the
falling-edge sample slid through the 0.7 ns after the reference edge), 3 tenths off the course at the start's
alignment. The repaired logic's capture there matched the course at every word (0 tenths). This slip is the
logic's `[[fault]]` (tests/faults/logic_capture_old_word.patch).
