# Loop run: the preset's frequency window failed at the slow corner

This note is about the preset tries of the loop deck of commit af3efeb (`benches/loop.sp`, 2026-12-19) and their
fix in commit 869e4ae; commit a8a854e replaced the tries by a checked table of presets (see the end).

**Seen.** In the whole sign-off run of commit af3efeb (`signoff run signoff/opphase.toml`, CI, 2026-12-19,
transistor schematic), the slow corner's loop run ended in its preset: the first try (band 4, vint 0.6 V)
printed "measure tb ... out of interval", the next tries went to bands 0, 3 and 6 on a stale frequency, and the
run was void. The typical corner's preset took band 4 at 0.584 V in three tries and went on to the run.

**Cause.** A try timed 15 whole periods of p0 between 9 and 17 ns, which needed the ring at 1.875 GHz or more. At
the slow corner the ring ran at about 1.6 GHz in band 4 at 0.6 V (the ring bench put 2.0 GHz in band 2 there),
so the sixteenth edge fell outside the try, the measure failed, and ngspice kept the previous value, which the
band step then used (a failed `meas` keeps its old value).

**Fix, in commit 869e4ae.** A try counted the whole periods that fitted its window from its first two rising
crossings and timed them to the last crossing in the window (`meas ... rise=last`), so that it read any band
from 1 to 4 GHz; the window was 24 to 33 ns, after the ring had settled from the ramp, and while the ring was
half a band or more off its goal the band moved by the rounded log of the ratio before vint was searched. A
first form of the same band search over 6 to 11 ns read the slow corner's band 4 at 1.335 GHz (the ring there
still some 10% slow from the ramp; a trial run at slow, 2026-12-19, not recorded beyond this figure) and would
have moved four bands; it was dropped for the settled window.

**What followed.** The ring still drifted over 24 to 33 ns (the HBTs' self-heating and vprop - vcm relaxing from
the ramp). Commit a8a854e times the ring over 72 to 81 ns with the divider released at 82 ns and starts each
corner from a table of presets that the run checks; the tries, with the `rise=last` count of this fix, run only
when the table is stale (the failure note "Loop run: the typical corner did not lock in the run's 0.8 us").
