# The proportional path at fast: the ring's answer to vprop - vcm falls back by a quarter over 50 ns

**Seen.** The loop bench's step piece at fast comes back 32 ps of its 50 ps step in 20 edges, slower than the model
on the same pre-stage (model_agreement 27.16% in the whole run of b861090, 2026-12-22, schematic); the model alone
on the same pre-stage and transistor run, its K_prop scaled by 0.65, reads 6.60% (runs of the model alone, not of
the bench). To see where, the ring deck's circuit (a copy of `benches/loop_ring.sp`'s circuit, not in the project:
the ring loaded as in the top, bias, both V-to-Is, every load; the band and vint of each corner's pre-stage in that
run, held from the supply ramp; 10 ps steps) ran twice a corner to 170 ns, once with vprop - vcm held at 0 and once
with a pulse of 10 mV for 4 ns at 100 ns (edges 0.1 ns; 0.041 mV us), and the difference of p0 - p5's rising
crossings between the two runs gave the ring's phase shift. Against the pre-stage's K_prop (a 0.1 V step read 12 ns
after it) times the pulse's area (2026-12-22, schematic; 310 to 468 s of CPU a run):

| corner (band, vint) | at 108 ns | at 120 ns | at 140 ns | at 168 ns |
|---|---|---|---|---|
| typical (4, 0.6296 V) | 0.99 | 1.03 | 1.05 | 1.06 |
| slow (2, 0.6595 V) | 0.93 | 1.06 | 1.04 | 1.01 |
| fast (7, 0.6976 V) | 0.97 | 0.93 | 0.83 | 0.77 |

At typical and slow the shift holds the static gain within 6%; at fast it reaches it within 8 ns and then falls by
a quarter over some 50 ns: after the pulse the ring runs slower than before it for tens of ns.

Two more runs of the same circuit at fast, with steps in place of the pulse (vprop - vcm 0 to 10 mV, and vint
+3 mV, each at 100 ns and held; 2026-12-22, schematic), read the ring's frequency against the run without a step
over 4 ns windows from 102 to 166 ns: 0.96 to 1.03 of the pre-stage's K_prop times the step (vprop), and 0.95 to
1.03 of its K_int (vint), from 106 ns on, with no trend beyond the windows' scatter. A tail that takes back 0.2 of
the pulse's 4 ns of area over 50 ns would be some 1.6% of a step, inside that scatter: the steps neither show nor
rule it out.

**Cause.** Not found. Some node of the ring, its replica loop or the V-to-Is follows ictl's step over tens of ns
and takes part of it back at fast; the pre-stage's K_prop, read 12 ns after its step, does not see it, and the
model has no such path, so the model's proportional gain over the loop's 20 edges is too high at fast.

**Effect.** model_agreement missed at fast (`signoff/pending`); the loop's own rows are met.

**Open.** Find the node (the same pulse with the ring's replica loop, ictl and the V-to-Is' nodes saved), then
either take the tail out of the circuit (the ring and its bias are to be reworked for jitter) or give the model
the path and the pre-stage a second K_prop window some 50 ns after its step.
