# Loop run: the preset's frequency error outlasted the run

**Seen.** The behavioural loop (`python3 benches/loop_mix.py --behavioural` with every block but bias behavioural,
typical corner) started at vint = 0.600 V with a 387 ps phase error and was still 51 ps off at reference edges
90 to 99 (the lock window of the time), decaying with a time constant of about 650 ns.

**Cause.** At 0.600 V the ring ran at 1.9983 GHz, not 2.0000 GHz: a 0.08% frequency error is 8 ps of phase a
reference cycle. A type-II loop integrates that error out through its zero (w_z = w_c / 6, 1/w_z = 0.67 us), so
the tail lasted the whole run. A preset vint off by 2 mV (K_int = 800 MHz/V) is enough.

**Fix.** `benches/loop.sp` now finds its preset: up to four 18 ns transients with the divider held in reset and
no reference edge (the pumps idle) time the ring and move vint0 by secant steps until the ring is within 0.02% of
2.0 GHz; the run then starts there. The settle was also lengthened to 100 reference cycles with the lock window at
edges 100 to 109. The same behavioural run then gave lock_err_ps = 21.97 from a 404 ps start, as the linear model
(`model/loop_design.py`, `step_error`) predicts for that start; the divider's release is set for a start of about
300 ps.
