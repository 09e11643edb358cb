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

**Found (2026-12-21).** The cell was part of it. Operating points alone of the bench's circuit (ngspice op on the
deck signoff writes, with no shunt and with 50 MOhm, 100 MOhm, 200 MOhm and 1 GOhm, at each corner): with the
cell of commit 845746d 5 of the 15 reached no operating point (failed, or no result within 90 s: typical with
100 MOhm; slow with none; fast with 50 MOhm, 200 MOhm and 1 GOhm); with the cell of commit f8108da, in which no
HBT stands more than 0.31 V forward base-collector (the failure note "MPD bench: the fast run stopped on a time
step at the samplers' clock edge"), all 15 converged, and with 1 TOhm at every corner as well. The former
cell had its output cascode, its output gate's upper pair and both latches' pairs 0.38 to 0.46 V forward, a few
per cent into saturation at slow; why that made the solver's path to the bias block's operating point depend
on the shunt was not traced.

**Fix.** The bench has no rshunt now (benches/buf.sp, its parameters section), and its operating point converges
at the three corners with the cell of commit f8108da: signoff sim of the buf bench at typical, slow and fast,
2026-12-21, transistor schematic (its figures in the cell's header).
