# cml_buf: the buffer bench's operating point at typical

**Seen.** The buf bench with `.option rshunt=1e8` (100 MOhm from every node to ground, added so that its
operating points converge at slow and fast with the final bias block) failed at typical (signoff sim,
2026-12-20, transistor schematic): dynamic and true gmin stepping and source stepping failed, then "Transient op
failed, timestep too small" at the bias block's xq1, and no figure was measured. At slow the same deck ran
(min_pulse_pct 48.55, swing_mv 322, duty_pct 50.11, power_mw 2.76, worst Vce 1.00 V on the npn13G2 and 1.63 V on
the npn13G2v).

**Cause.** Not found. Whether the solver reaches the bias block's operating point depends on the shunt's value
in no orderly way: operating points alone of the bench's circuit (ngspice op, 2026-12-20) converged at typical
with 50 MOhm, 200 MOhm and 1 GOhm but not 100 MOhm, at slow with 50 and 200 MOhm, and at fast with 100 MOhm but
not within 2 minutes with 50 or 200 MOhm; a nodeset of vbcs (0.96 V) did not help at typical. The bias block's
note on the operating points of the benches around it has the same kind of failure for the ring bench.

**Fix.** Open. Candidates: a start from the supplies' ramp with uic, as the sampler and ref2cml benches do
(at the cost of the bias block's 60 ns start in each of the bench's runs), or an operating point that the bias
block reaches by construction (its own note).
