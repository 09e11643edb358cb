# Loop run: the typical corner did not lock in the run's 0.8 us

**Seen.** Whole run of commit e2e28c8 (`.ci/run` in a clean clone, 2026-12-19), typical corner. The preset took
band 4 at vint 0.584 V, where its tries timed the ring at 1.99901 GHz between 9 and 17 ns. The run's first
reference edge met fb 112.9 ps late (not the 270 ps the preset placed), the error then went negative by about
100 ps a cycle and reached -1020 ps at edge 22, and was still -846 ps in the lock window (edges 40 to 49):
lock_err_ps 846.3, start_err_ps 112.9. Over the run the loop pulled vint from 0.585 to 0.571 V and held vprop up
to 50 mV under vcm, about 14 to 17 MHz (0.7 to 0.9%) of frequency that the preset had not seen. Power was
57.98 mW. min_pulse_pct was 10.33, counted from 4 ns after t = 0, inside the supplies' ramp and the outputs'
start.

**Cause.** Two, both from starting every run at a ramp of the supplies from 0 V:
1. The preset timed a ring that was still settling. After the ramp the ring's replica loop rings for more than
   8 ns, and the bias and the pumps' replica amplifiers settle over tens of ns, so the ring's steady frequency at
   the preset vint is about 0.7% above what the 9 to 17 ns window saw. A 0.7% error is 14 MHz, seven times the
   loop's bandwidth: the loop has to pull it in, through its slow mode, for microseconds.
2. The final run is not the same transient as the last try: its stop time differs, so its first time steps
   differ, and the ring, which starts from numerical noise, came up with another phase. The divider's first edge
   moved by 157 ps, and the start error with it.

**Fix (not yet run).** Time the ring after it has settled (tries of 40 ns with the window from 25 ns, or `.ic`
on the bias and replica nodes so that the ramp settles in a few ns), run every try with the final run's stop
time and stop it early (`stop when time=...`, so the tries and the run share their time steps), and count
min_pulse_pct from the reference's first edge, after the outputs have started.
