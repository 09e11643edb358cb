# sampler_load bench: no operating point for the sampler and its load cell on the samplers' clock

**Seen.** The first forms of the sampler_load bench started from the circuit's operating point, as the div_dummy and
buf_load benches do (the bias block, refbuf, ref2cml, one mpd_sampler and one sampler_load, each on a CML stand-in
for the ring; scratch decks in build/, not benches of the project, and the bench of commit 630e6c3's parent tree
while it was written; ngspice through signoff sim, 2026-12-21, schematic):
- Sparse, the stand-ins' data unbalanced at t = 0 (inp at its peak), the clock low: the operating point converged
  at typical and slow; at fast "Transient op failed, timestep too small" after gmin and source stepping failed,
  with the sampler alone, with the load cell alone, and with both. With rshunt 1e12, gmin 1e-15, or itl1 500 and
  50 gmin and source steps, the same. The load cell without its master's tracking path (XQcm1, XQcm2 and the
  cascodes XQk1, XQk2) converged at fast.
- First guesses (.nodeset, vdd25-relative) for both masters' cascode emitters, latch nodes and taps and the
  sampler's slave: fast converged with the stand-ins' loads at 2.90u and 2.30u and failed at 2.10u and 2.50u;
  with KLU in place of Sparse, 2.50u converged and 2.10u failed.
- The data balanced at t = 0 (the stand-ins' sines from phase 0), KLU, the first guesses: typical and fast
  converged at both swings (2.90u and 2.10u), slow failed; slow converged without the first guesses. First
  guesses copied from slow's converged operating point failed at slow and at fast.
- Where fast converged, the sampler's slave stood at its balanced point (sp - sn = 1.2 mV), a solution that the
  transient then leaves.

**Cause.** Each sampler's latches have a balanced operating point besides their two stable ones (the sampler
bench's header: its operating point did not converge once the data were unbalanced), and whether Newton's
iteration, gmin stepping or source stepping reaches one of them moves with small changes of the circuit: the
stand-in's swing, the corner, a first guess. Not traced further: the bench does not need an operating point.

**Fix (benches/sampler_load.sp).** No operating point: the supplies ramp from 0 V in 1 ns and the run starts with
uic, as the sampler and ref2cml benches start. The bias block's vbcs is within 3 mV of its final value 30 ns
after the ramp and within 0.1 mV from 50 ns at slow in this circuit (a scratch run at 10 ps steps, 2026-12-21);
the windows start at 40.5 ns. To keep the run near a minute, one transient carries both stand-in swings (two
pairs of cells side by side on one clock) and runs at 10 ps steps, bounded to 2 ps over the windows (39.5 to
49 ns) by the jitter ring deck's step_bound element. No method, tolerance or option of the decks that the rows
judge changed. The bench ran at the three corners: its header gives the runs.
