# mpd_sampler: the sampler bench found no rising decision point at typical and slow

**Seen.** The sampler bench on the cells of the first loop with their vbcs tails on npn13G2v (2026-12-19,
transistor schematic) printed bracketed 0 at typical and at slow: in its run 2 every sampler read 1 at the
second reference edge, also with the data's rising crossing 25 ps after the clock's, while the falling
direction at the fourth edge found its decision point at -42 ps. At fast it bracketed (-40.1 ps). The
ref2cml bench's levels, taken in the nanosecond before the second edge, were still moving (ckn's high level
about 30 mV above its final value at slow).

**Cause.** The bench starts from the supplies' ramp and counted on the first reference edge (2 ns) to settle
the circuit. A waveform of run 2 at typical showed vbcs at 0.68 V at 2 ns, 0.87 V at 5 ns and 0.955 V (its
final value) only near 11 ns, and ckp = ckn (no clock yet) at 2.3 ns: the first edge did not reach the samplers,
so at the second edge each slave still held its power-up state (q high), not the value from before the crossing.
A held value biases the next decision (the cell's known limits); here it moved the rising decision point past
+25 ps.

**Fix (benches/sampler.sp, benches/ref2cml.sp).** Both benches let the first two reference edges (2 and 12 ns)
settle the circuit and measure from the third (22 ns) on; the runs are 10 ns longer. With this the sampler
bench brackets at every corner (the cell's header has the figures).
