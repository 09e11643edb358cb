# MPD benches: the operating point did not converge

**Seen.** `signoff sim signoff/opphase.toml sampler --corner typ` stopped at the second run of the sampler bench
with "Transient op failed, timestep too small" (dynamic and true gmin stepping and source stepping all failed,
NaN in every node, ngspice naming the bias block's HBT). The first run of the same deck converged. The mpd bench
(ring, ten samplers, ref2cml, dividers, bias) failed the same way at its first run, also with
`.option itl1=500 gminsteps=30 srcsteps=30`, after 90 to 440 s.

**Cause.** The sampler bench's first run had its ten data inputs balanced at t = 0; the second moved the inputs'
phases, so at t = 0 each data pair stood unbalanced. With ten samplers, each with two latches that have a balanced
operating point besides their two stable ones, Newton's path from the all-zero guess depended chaotically on the
inputs: a trial with one input pair at 1.59/1.41 V converged, at 1.75/1.25 V it did not; another converged on the
slave latch's balanced point. Once Newton diverged, the HBTs' self-heating nodes went to NaN and no stepping
recovered.

**Fix.** The benches no longer need an operating point: the supplies ramp from 0 in 1 ns and every transient
starts with `uic`, the circuit's own power-up (the mpd bench adds an `.ic` of 0.2 V on p5 to start the ring at
once, and sets vcm and the plate inside its cap_cmim to their level, which from 0 V would take 60 ns). The
figures come from reference edges after the power-up has settled: in the sampler bench the clock's levels stood
50 mV off at the first edge (2 ns) and agree to 0.1 ps of timing from the second on. No element was added to a
block.
