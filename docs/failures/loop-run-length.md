# Loop run: the transistor loop was too slow to simulate for its settling time

**Seen.** With every block as transistors the top has 490 MOS, 539 HBTs and 363 resistors (9274 circuit equations).
At the 10 ps step that 50 steps a 2 GHz cycle need, the typical corner ran at 6.4 s of CPU a simulated nanosecond
(60 ns in 382 s; about 5 Newton iterations a step, 80% of the time in the devices' evaluation: PSP103 about 9 us
and VBIC about 6 us a device and iteration, measured on 200 copies of each). The deck of the behavioural loop
settled for 100 reference cycles before its lock window (1.4 us of run): 2.5 hours a corner.

**Cause.** The start error settled on the loop's slow pole, which lies near the zero (w_c / 6): a start with the
ring exactly at 2.0 GHz and 300 ps of phase error still carried 30 ps after 0.6 us (linear model of
`model/loop_design.py`). Neither a looser `reltol` nor `abstol`/`vntol`, `chgtol` or `trtol` cut the iterations;
KLU cut the time by about 20%.

**Fix.** The preset now starts the loop on its fast modes: the ring is preset slower than 2.0 GHz by the
frequency that the integral pump will add while it pulls the start error in (`preset_pull`: the start state with
no share in the slow mode's left eigenvector). The linear model then settles from 270 ps to under 8 ps in 400 ns,
so the settle is 40 reference cycles and the whole run 0.8 us; the deck selects KLU (`.option klu`, transient only).
