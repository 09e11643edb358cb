# Jitter bench: two kicks 4e-4 of a cycle apart bent the ISF's spline

**Seen.** On the ring with the band capacitors 10% larger (the note "Bands: the slowest band above 1.8 GHz on
fast silicon at 100 C"), signoff sim of the jitter bench at typ (2026-12-23, schematic) read rj_ps 66.7 against
21.7 ps on the former ring, nearly all of it one entry: the pair's base series voltage (vb), 62.98 ps against
2.59. Its ISF's figures: <h> 6.42e10 rad/(V s), <h^2> 6.87e23 rad^2/(V s)^2.

**Cause.** The bench kicks that entry at 16 phases spread over the cycle and at 10 more in each of two windows
about XQa1's input crossings. On this ring two of the windows' kicks landed 4e-4 of a cycle (0.2 ps) from a
uniform one (at 0.3463 and 0.3467, 0.8488 and 0.8488), and their readings differed by 1.6e10 and 1.1e10 rad/(V s),
far more than the ISF moves over that phase at its steepest (about 1e9). The periodic cubic spline through the
points (model/isf.py) took both as knots and swung to +4.2e12 and -3.6e12 between them, some 40 times the ISF's
peak, so its mean and mean square were the swing's.

**Fix.** model/isf.py makes points within 1e-3 of a cycle (0.5 ps at 2.0 GHz) of each other one knot, at their
mean phase and mean h (`knots`, MERGE_PHASE); round the cycle's end too. On that run's kicks the entry's <h> is
2.82e9 and <h^2> 1.07e21 (33 knots of 36 points), and signoff sim of the jitter bench at typ with the fix read
rj_ps 22.11, the entry 2.481 ps (2026-12-23, schematic). On the former ring (its jitter bench run the same day:
21.7 ps, the entry 2.586 ps) one pair of that entry's kicks lay 7.5e-4 of a cycle apart: merged, its <h^2> reads
1.085e21 against 1.1995e21 (-9.5%) and its <h> 1.36e9 against 2.12e9 (model/isf.py on that run's files; the
bench was not run again on it). Tests: the merge, round the cycle's end, two points 1.5e-3 apart kept, and a known ISF with a point
4e-4 from a knot read 5% of its amplitude off, whose mean, mean square and curve stay the known ones.

**Open.** Why two kicks at one phase read so differently is not traced (the window kicks and the uniform ones
come from one run of the deck).
