# Loop run: the preset's frequency error outlasted the run

This note is about the loop deck of the project's first revision (`benches/loop.sp` of commit b979ffa,
2026-12-18) and its behavioural runs; the deck has been rewritten twice since (see the end).

**Seen.** The behavioural loop (`python3 benches/loop_mix.py --behavioural` with every block but bias
behavioural, typical corner, on the deck and blocks of b979ffa, 2026-12-18; behavioural model) started at
vint = 0.600 V with a 387 ps phase error and was still 51 ps off at reference edges 90 to 99 (the lock window of
that deck), decaying with a time constant of about 650 ns. The run folder (`build/loop_mix/`) was not kept; no
other record of the run exists than these figures.

**Cause.** At 0.600 V the ring ran at 1.9983 GHz, not 2.0000 GHz: a 0.08% frequency error is 8 ps of phase a
reference cycle. A type-II loop integrates that error out through its zero (w_z = w_c / 6, 1/w_z = 0.67 us), so
the tail lasted the whole run. A preset vint off by 2 mV (K_int = 800 MHz/V) was enough.

**Fix, in that revision.** The deck found its preset: up to four 18 ns transients with the divider held in reset
and no reference edge (the pumps idle) timed the ring and moved vint0 by secant steps until the ring was within
0.02% of 2.0 GHz, and the run started there. The settle was lengthened to 100 reference cycles, with the lock
window at edges 100 to 109. The same behavioural run then gave lock_err_ps = 21.97 from a 404 ps start (the
same unrecorded run as above), as the linear model (`model/loop_design.py`, `step_error`) predicted for that
start; the divider's release was set for a start of about 300 ps.

**What followed.** A settle of 100 cycles made the transistor run far too long (the failure note "Loop run: the
transistor loop was too slow to simulate for its settling time"). Commit af3efeb preset the ring slower than
2.0 GHz so that the start error settled on the loop's fast modes (`preset_pull`), with a 40-cycle settle;
commit a8a854e replaced the tries by a checked table of presets aimed at the lock window (`preset_aim`) and a
30-cycle settle (the failure note "Loop run: the typical corner did not lock in the run's 0.8 us").
