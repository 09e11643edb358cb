# Loop run: the transistor loop was too slow to simulate for its settling time

Each figure below names its run; where a figure came from a trial run whose folder and log were not kept, it says
so ("not recorded"). All simulations are of the transistor schematic unless a figure says model.

**Seen.** With every block as transistors the top had 490 MOS, 539 HBTs and 363 resistors (9274 circuit
equations; the blocks of commit af3efeb, 2026-12-19). At the 10 ps step that 50 steps a 2 GHz cycle need, the
typical corner ran at 6.4 s of CPU a simulated nanosecond (60 ns in 382 s; about 5 Newton iterations a step, 80%
of the time in the devices' evaluation: PSP103 about 9 us and VBIC about 6 us a device and iteration, measured on
200 copies of each). These came from trial runs of the loop deck at typical and of a timing deck of 200 copies
while af3efeb was written; they are not recorded. The deck of the behavioural loop of that time (commit b979ffa)
settled for 100 reference cycles before its lock window (1.4 us of run): 2.5 hours a corner at that rate.

**Cause.** The start error settled on the loop's slow pole, which lies near the zero (w_c / 6): a start with the
ring exactly at 2.0 GHz and 300 ps of phase error still carried 30 ps after 0.6 us (model: the linear model of
`model/loop_design.py` with the loop values of af3efeb's `benches/loop_values.inc`). Neither a looser `reltol`
nor `abstol`/`vntol`, `chgtol` or `trtol` cut the iterations; KLU cut the time by about 20% (trial runs at
typical, not recorded).

**Fix, in commit af3efeb.** The preset started the loop on its fast modes: the ring was preset slower than
2.0 GHz by the frequency that the integral pump would add while it pulled the start error in (`preset_pull`: the
start state with no share in the slow mode's left eigenvector). The same linear model (model) then settled from
270 ps to under 8 ps in 400 ns, so the settle was 40 reference cycles and the whole run 0.8 us; the deck selects
KLU (`.option klu`, transient only). Commit a8a854e later replaced `preset_pull` by `preset_aim` and the settle
by 30 cycles (the last section).

## CI: the whole run went past its 7200 s

**Seen.** The project's CI on commit 1fc46ca was stopped at 7200 s, while `signoff run` was still in its benches
(its log ends after the lock check). The whole run of commit e2e28c8 on this machine (8 cores, `.ci/run` in a
clean clone, 2026-12-19) had taken 111 minutes, its loop runs about 90 minutes of one core a corner.

**Cause.** The loop run is most of the run: three corners of about 0.85 us of the whole top at 10 ps steps (about
5.3 s of CPU a simulated ns at typical: 1215 steps and 4.3 Newton iterations a step in 12 ns, 9.2 ms of device
evaluation an iteration; a 12 ns run with the ten output buffers left out took 34 s of load against 49 s, with the
ten samplers left out 40 s, with the six CML dividers left out 44 s). These are from 12 ns trial runs of the loop
deck at typical on the blocks of e2e28c8 (2026-12-19), not recorded. Tolerances (`reltol`, `abstol`, `vntol`,
`chgtol`) changed the iterations by under 10% (the same trials). Where the loop's corners start after the other
benches, the run is their sum, not the longest of them.

**Fix, in commits 869e4ae and 61279d2.** The loop bench is listed first in `signoff/opphase.toml`, and `.ci/run`
prints the machine's cores and the times at which it starts and ends. The listing did not decide the order: in
the whole run of commit 869e4ae (`.ci/run`, 2026-12-19, stopped after 13 minutes) signoff started the ring and
mpd benches' three corners each with the loop's slow and typical corners, eight runs, and the loop's fast corner
11 minutes later, when the ring's slow run ended. The preset's tries of that revision were longer (three to five
of 36 ns, for a ring that had settled from the ramp), so the run's settle, 40 reference cycles in af3efeb and
35 in 869e4ae, was cut to 30 in commit f715923; a corner's run was then about 0.85 us, 90 to 100 minutes of one core, and the whole CI run
about 105 minutes (an estimate from the times above, not a run).

## CI: the fast corner's loop run is the last to start and the slowest

**Seen.** The project's CI on commit 062078a was stopped at 7200 s again (its log ends after the lock check). A
scheduling run of `signoff run --only spec` with stand-in decks that print their start times (2026-12-19, not
recorded beyond this order) showed the order: signoff starts the ring and mpd benches' three corners each and the
loop's typical and slow corners (eight runs on eight cores), and the loop's fast corner when the first of them
ends; listing the loop bench first in `signoff/opphase.toml`, or giving the ring and mpd benches longer
`minutes`, did not change it. The fast corner is also the slowest: 14 ns of the top from the ramp took 7990
Newton iterations at fast against 6294 at typ (the same 1414 time steps; 7089 at the fast process with the
temperature at 27 C), and an 87 ns try took 10.5 minutes at fast against 7.5 at typ with three runs on the
machine. These are trial runs of the loop deck of 062078a (2026-12-19), not recorded. Tolerances (abstol, vntol,
reltol, gmin) and the HBTs' self-heating (selft = 0, for the count only) moved the iterations by under 6% (the
same trials).

**Fix, in commit a8a854e.** The run no longer follows tries: it starts from a table of presets at each corner and
checks them from its own first 82 ns (the failure note "Loop run: the typical corner did not lock in the run's
0.8 us"), so a corner is one run of 0.76 us (about 75 to 95 minutes of one core) and the tries run only when the
table is stale. The whole run of commit a8a854e (`.ci/run` in a clean clone, empty HOME, 8 cores, 2026-12-19)
took 82 minutes: the ring and mpd benches' first run ended after 6.5 minutes, the loop's typical corner took 61
minutes, slow 56 and fast 75. The whole run of 3843c37 (the same benches, `.ci/run`, 2026-12-19 15:30 UTC) took
66.5 minutes and ended SIGNOFF OPEN. The pending row ci-time stays: CI takes well over the 30 minutes it aims at
while the transistor loop runs at three corners.

## CI: the whole run of 157298c went past its 7200 s

**Seen.** The project's CI on commit 157298c was stopped at 7200 s in `signoff run` (its log ends after the lock
check). That commit still ran the former loop deck, whose preset table (band, vint, the reference's first edge at
each corner) had been measured on the first bias block and V-to-Is; its blocks had since changed (the
bandgap-referred bias block, the reworked V-to-Is), and it added the model bench (about 35 minutes a corner) and
the logic bench.

**Cause.** Not measured: the run's log was cut. With a stale table the deck runs its tries and then a second
whole run (this note's section above), about twice a corner's 56 to 75 minutes, which alone passes 7200 s.

**Fix, in commits b5ef33a and 0ff4e81.** The former deck is replaced by the loop bench with the logic acting,
which is kept out of `signoff/opphase.toml` until its run fits (signoff/loop.bench); the ring bench steps at
10 ps and the model bench runs its block benches on three cores. The whole run of 0ff4e81 (`.ci/run` in a clean
clone, 2026-12-20) took 71.7 minutes.

## The lock count makes the run 1.23 us

**Seen.** The loop bench's first run (the tree of b5ef33a, 2026-12-20) had its lock window at edges 50 to 59, before
the logic's lock flag could rise: the flag needs LOCK_CYC = 64 reference cycles with the MPD's phase inside +-2
tenths, and from 300 ps of start error the model on the bench's timeline, with the logic, flagged lock at edge 77
(typical, the logic bench's parameter file, 2026-12-20; 79 from 420 ps).

**Cause.** Sixteen cycles flagged lock while the loop still settled (docs/failures/logic-lock-count.md), so the
count stays 64, and the run must hold the settling (about 13 edges to come inside the window), the 64 cycles, the
lock window, the step's 20 edges and the 8 without a reference.

**Fix, in commit 7568b3e.** The run settles 77 edges before its 10-edge lock window; the run is 1.23 us (the ring
timed at 72 to 81 ns; commit 6f3171b moved that to 102 to 111 ns for the reworked ring's slower start, and
going back to the first revision's ring took it back). A 30 ns piece of the deck after its ramp took
6.4 s of one core a simulated ns at typical (2026-12-20; with `set xtrtol=7`, which undoes XSPICE's trtol of 1,
5.9 s; with a 20 ps step 3.1 s, but the ring then ran 0.62% slow: 2.0008 against 2.0131 GHz), and the
development runs of 7568b3e took 142 (typical) and 108 (slow) minutes of transistor run beside CI. The run does
not fit CI's 120 minutes beside the other benches; the bench stays out of the run (signoff/pending, loop-run-time).
