# Loop run: the preset's frequency window failed at the slow corner

**Seen.** In the whole sign-off run of commit af3efeb (`signoff run signoff/opphase.toml`, CI, 2026-12-19), the slow
corner's loop run ended in its preset: the first try (band 4, vint 0.6 V) printed "measure tb ... out of interval",
the next tries went to bands 0, 3 and 6 on a stale frequency, and the run was void. The typical corner's preset
took band 4 at 0.584 V in three tries and went on to the run.

**Cause.** A try times 15 whole periods of p0 between 9 and 17 ns, which needs the ring at 1.875 GHz or more. At
the slow corner the ring runs at about 1.6 GHz in band 4 at 0.6 V (the ring bench puts 2.0 GHz in band 2 there),
so the sixteenth edge fell outside the try, the measure failed, and ngspice kept the previous value, which the
band step then used (a failed `meas` keeps its old value).

**Fix.** A try now counts the whole periods that fit its window from its first two rising crossings and times
them to the last crossing in the window (`meas ... rise=last`), so it reads any band from 1 to 4 GHz; the window
is 24 to 33 ns, after the ring has settled from the ramp, and while the ring is half a band or more off its goal
the band moves by the rounded log of the ratio before vint is searched (`benches/loop.sp`). A first try of the
same band search over 6 to 11 ns read the slow corner's band 4 at 1.335 GHz (the ring there is still some 10%
slow from the ramp) and would have moved four bands; it was dropped for the settled window.
