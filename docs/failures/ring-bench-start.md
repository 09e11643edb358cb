# Ring bench: no operating point with the samplers holding; a power-up start rang

**Seen.** With the samplers' reference held high (every master latch holding), the ring bench's operating point
failed at typical (gmin stepping, source stepping and the transient operating point all failed) and every run
ended with no waveform. Starting instead from a 1 ns ramp of both supplies from 0 V (no operating point needed),
the ring's replica loop rang: vpg swung by 0.8 V and the frequency by 25%, and 8 ns after the ramp the frequency
still moved by 2% within a few periods.

**Cause.** Not isolated further. At the operating point the ring sits at its balanced point, and so do the
regenerating latches of the samplers, buffers and dividers it clocks; with the samplers' masters holding, the
Newton iterations did not find that solution. The replica amplifier's loop is slow and under-damped for a step
as large as the power-up (it settles a small step of ictl in 3 to 5 ns).

**Fix.** The bench holds the samplers' reference low (masters transparent, their data pairs on: the heavier of
the sampler's two loads on the ring) and starts every run from the operating point, which then converges by gmin
stepping; the first window of a run settles 4.5 ns.

## The ring did not start in band 4 at typical

**Seen.** In the whole run of commit f715923 (`.ci/run` in a clean clone, 2026-12-19), after the samplers' change
(docs/failures/mpd-ring-pull.md), the ring bench's runs 1 and 3 (bands 4 to 7 at vint 0.3 and 0.9 V) found no
whole periods in band 4's window at typical, so the typical corner printed no band figures; bands 5 to 7 of the
same runs, after a band switch, ran.

**Cause.** Every run starts from the operating point, where the ring sits at its balanced point; nothing in the
bench kicked it, so it started from numerical noise, and in band 4 (more capacitance, less loop gain a stage
than bands 0 to 3) it had not grown to a swing within the 4.5 ns settle and three periods. The old samplers'
one-sided loads had made the balance less exact.

**Fix.** `.ic` holds p0 and p5 0.1 V apart in the operating point and releases them at t = 0 (`benches/ring.sp`),
so the ring starts in its first periods: `signoff sim signoff/opphase.toml ring --corner typ` then read band 4 at
1.7376 GHz at 0.3 V.
