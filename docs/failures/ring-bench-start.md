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
