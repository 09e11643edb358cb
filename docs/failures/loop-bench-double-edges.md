# Loop bench: the logic saw every edge twice

**Seen.** In the loop bench's transistor runs the logic's lock flag rose 28.94 (typical, the first run, the tree
of b5ef33a) and 33.90 (slow, commit 7568b3e) reference periods into the run, while its lock count needs 64
reference cycles inside its window; the model on the same timeline, with the same logic, flagged lock at edge 77
(typical, 2026-12-20). At slow the flag came while the loop still ran 730 ps from lock (lock_err_ps 730.4), and
the flag fell again before the step (lock_flag_ok 0).

**Cause.** The deck passed fb, ref and q0..q9 to the logic through adc_bridges with in_low = 0.4 vdd and
in_high = 0.6 vdd. Between the two an adc_bridge gives the unknown state, so each edge reached Icarus as
0 -> x -> 1 (or 1 -> x -> 0), and Verilog takes both steps as edges: every flop clocked by fb, and the reference's
Gray counter, saw two rising edges for each one, a few tens of picoseconds apart. A deck of one pulse source into
such a bridge and a Verilog counter of its rising edges (ngspice 45 with Icarus through d_cosim, 2026-12-20)
counted 20 for 10 edges with thresholds 0.48 and 0.72 V, and 10 with both at 0.6 V. The model's own bridge onto
the logic (model/loop_model.sp) already had a single threshold; the model's digital nets never pass through the
unknown state.

**Fix.** benches/loop.sp's bridge has both thresholds at half the supply. The loop bench's runs before this fix
(the first run at typical, and the runs of 7568b3e) ran the logic with every edge doubled: their lock flag, lor
and enable timing are not the logic's; their analog figures (the preset's ring offset, the start error, the
power) stand.
