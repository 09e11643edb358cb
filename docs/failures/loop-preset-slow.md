# Loop run: the preset's frequency window failed at the slow corner

**Seen.** In the whole sign-off run of commit af3efeb (`signoff run signoff/opphase.toml`, CI, 2026-12-19), the slow
corner's loop run ended in its preset: the first try (band 4, vint 0.6 V) printed "measure tb ... out of interval",
the next tries went to bands 0, 3 and 6 on a stale frequency, and the run was void. The typical corner's preset
took band 4 at 0.584 V in three tries and went on to the run.

**Cause.** A try times 15 whole periods of p0 between 9 and 17 ns, which needs the ring at 1.875 GHz or more. At
the slow corner the ring runs at about 1.6 GHz in band 4 at 0.6 V (the ring bench puts 2.0 GHz in band 2 there),
so the sixteenth edge fell outside the try, the measure failed, and ngspice kept the previous value, which the
band step then used (a failed `meas` keeps its old value).

**Fix (written down, not yet run).** Count the whole periods that fit the window from a first, coarse period
(the first two edges after 9 ns) and time that many, so that a try measures any band from 1.0 to 4 GHz; list the
coarse measure in the bench's `may_fail`; and start the band search from the band that the ring bench's curves
give for the corner. Until a whole run shows it, the rows that the slow corner's loop run measures stay pending.
