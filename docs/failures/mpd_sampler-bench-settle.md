# mpd_sampler: the sampler bench measured before the bias had settled

**Seen.** The sampler bench with the final bias block (signoff sim, 2026-12-19, transistor schematic) read at
slow sample_point_ps 45.7, bracketed 0 and peak_errors 10, with aperture_ps and rise_fall_ps at the values
they take when no decision point is found; at typical it bracketed (sample point -30.4 ps, aperture 2 ps).

**Cause.** The bench starts from the supplies' ramp (uic) and measured at the reference's third to fifth
edges (22 to 42 ns), after two edges meant to settle the circuit: enough for the first loop's bias block,
whose vbcs stood at its final value about 11 ns after the ramp. The final bias block starts later: its vbcs
settles to 0.1 mV 32 to 57 ns after the ramp (the bias bench, three corners, under the top's whole load). In the
ref2cml bench's circuit (the same ten samplers on ref2cml) run on to 92 ns at slow (2026-12-20, schematic),
vbcs stayed under 0.24 V up to 19 ns, stood 0.34 V short of its final 0.890 V (the mean) at 21 to 24 ns and
34 mV short at 26 to 29 ns, and
stood within 1 mV of its final value from 36 ns and within 0.1 mV from 51 ns; ckp and ckn had no swing at the
12 ns edge and the first whole one at 32 ns. The samplers' measured edges fell while their tails and ref2cml's
were still coming up.

**Fix (benches/sampler.sp, benches/ref2cml.sp).** The figures come from the edges at 52 ns and later in the
sampler bench and at 62 and 72 ns in the ref2cml bench. Both print vbcs_drift_mv, vbcs's mean over the 4 ns
before the last measured edge less that before the first (the same phase of the reference): the settling left
in the window. The sampler bench's first fix kept its three transients from the ramp (one to find the clock
edge, one for each search) with each measured 40 ns later; at slow it then bracketed (sample_point_ps -28.9,
aperture_ps 2, no errors) but took 1796 s, and at typical it ran over the 30 minutes a run is given (signoff
sim, 2026-12-20, with other runs on the machine). It now runs one transient to 116 ns, paused at 34.5 ns (the
clock edge at 32 ns places the coarse search's data) and at 76 ns (the coarse search's result places the fine
search's), each time altering the data sources and resuming: the circuit settles once. At typical: 1146 s,
sample_point_ps -31.1, aperture_ps 2, bracketed 1, vbcs_drift_mv -0.025 (signoff sim, 2026-12-20, transistor
schematic).

**Also seen.** Measured from 20 ns, the ref2cml bench's Vce figures at slow took in the bias block's start, when
the tails are off with their bases low and their collectors pulled up: 2.37 to 2.41 V on the converter's
npn13G2v tails and 2.12 V on the driver's, above the 2.2 V of the model card (2026-12-20). Both benches now take
the worst Vce of the settled circuit, from 52 ns (ref2cml at slow: 1.36 V); whether the start's Vce on an off
npn13G2v with its base held low is a concern is the bias block's and the architecture's question.
