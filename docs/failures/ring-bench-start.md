# Ring bench: no operating point with the samplers holding; a power-up start rang for 15 ns

**Seen.** With the samplers' reference held high (every master latch holding), the ring bench's operating point
failed at typical (gmin stepping, source stepping and the transient operating point all failed) and every run
ended with no waveform. Starting instead from a 1 ns ramp of both supplies from 0 V (no operating point needed),
the ring's replica loop rang: vpg swung by 0.8 V and the frequency by 15% for more than 15 ns.

**Cause.** Each sampler's latches have a balanced operating point besides their two stable ones; with the
masters holding, the ten latch pairs made the Newton iterations fail. The replica amplifier's loop is slow and
under-damped for a large step such as the power-up (it settles a small step of ictl in 3 to 5 ns).

**Fix.** The bench holds the samplers' reference low (masters transparent, their data pairs on: the heavier of
the sampler's two loads on the ring) and starts every run from the operating point, which then converges by gmin
stepping; the first window of a run settles 5 ns.
