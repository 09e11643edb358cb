# The phases' spacing

The specification's binding row on the phases asks for an adjacent phase-spacing error of 4 ps at most, untrimmed,
over the mismatch run, on the extracted ring (opphase specification, Binding rows). The locked row phase_spacing
holds the figure phases.spacing_err_ps to 4 ps in every one of 16 fixed-seed mismatch samples at the typical
corner. Its bench is `phases` (benches/phases.sp, a deck, and benches/phases_post.py, its post); until the ring is
drawn it simulates the schematic.

## Method

- **Circuit.** The ring bench's: bias, v2i_int and v2i_prop summing into ictl, the ring in band 4, its ten phases
  into the ten output buffers' and ten samplers' input loads as their load cells (buf_load, sampler_load on
  ref2cml's held clock), cml_div2 on p0/p5 driving a second, div_dummy on the other four pairs (the ring bench's
  loads section says what each phase drives and why). Nothing is trimmed or searched: every sample holds vint at
  0.75 V by a bench source on v2i_int's input, as the other ring benches hold it, with vprop = vcm, in band 4.
  0.75 V is the 2.0 GHz vint of typical with the band capacitors of the slowest band's placement (signoff sim of
  the jitter bench at typ, 2026-12-23, schematic: its ring deck read 1.99957 GHz there).
- **Samples.** signoff runs the deck once a sample with the kit's mismatch models and the sample's own seed
  (sample n, seed n); the deck has no mismatch of its own. Each sample's ring runs at its own frequency, and its
  spacings are taken against a tenth of its own period.
- **Timeline.** One transient from a 1 ns ramp of both supplies (the ring bench's start): at most 20 ps steps to
  42 ns, then 10 ps (50 a period, bounded by the step_bound element as in the jitter bench's ring deck) to the
  end at 52.4 ns; the crossings' window from 45 ns. From the ramp the ring reaches its frequency near 40 ns (the
  bias block's start, then vpg's slew), and its period is within 0.2% of its settled value by 46 ns; the pairs'
  8-period means from 44 ns on lie within 0.03 ps of the same from 80 ns (sample 8 run at 10 ps to 100 ns).
- **Crossings.** Phase k (0..4) crosses where v(pk) - v(p(k+5)) rises through 0 and phase k + 5 where it falls, so
  that round the ring the ten phases cross in the order p0, p1, ..., p9 (the ring's p(k+1) lags pk by a tenth of a
  period). The deck takes each phase's 11 crossings with meas, from half a period after its first crossing in the
  window (meas misreads a crossing within a time step after its from=: the failure note "Phases bench: a crossing
  just after the window's start was misread"), and writes them to crossings.txt.
- **Figure.** The post takes each period from one crossing of p0 to the next, the ten spacings in it (p0 to p1, ...,
  p8 to p9, p9 to the next p0; they add up to the period), and each pair's spacing less a tenth of that period,
  averaged over the first 8 periods that all ten phases' crossings reach over. spacing_err_ps is the largest
  magnitude of the ten; it prints each pair's signed error, the worst pair, the mean period, the period's drift
  across the window (over 0.5% fails the run: a ring still settling) and how far a pair's error moves from period
  to period. 8 periods: the crossings are linear interpolations between 10 ps points, whose error follows the
  crossing's place in its step, and where the period is not a whole number of steps that place turns from period
  to period; a pair moved by 0.08 to 0.33 ps from period to period in the samples below, 0.018 ps in the nominal
  ring (its period within 0.1% of 50 steps).
- **Checks of the method** (copies of the bench's run decks with one change each, 2026-12-22, typical, schematic;
  not in the project): sample 1 with its window at 63 ns read 2.979 ps against the bench's 3.000; sample 2 with a
  5 ps step over the window 1.625 against 1.624 ps.
- **Tests.** tests/test_phases_post.py: planted spacing errors on synthetic crossings (the errors are the known
  answer: a ring whose pair k is e_k longer than a tenth of each period), the worst pair in both orders and both
  signs, the pair p9 to p0, windows that start anywhere in a period, a slow drift of the period; two phases
  swapped, the ring reversed, a crossing missing or doubled, too few crossings, a ring still settling, a garbled
  or missing file, each of which must fail. tests/test_phases_deck.py: the deck's whole control on a stand-in of
  ten phases whose crossings are known in closed form (tests/cases/phases_mock), at three offsets of its first
  crossings from the window's start: every crossing within 20 fs of its closed form, the figure and each pair's
  error within 0.02 ps, the time step (about 3,170 time points, 20 ps then 10 ps).

## The run, sample by sample

`signoff sim signoff/opphase.toml phases --corner typ` on the tree of the slowest band's placement (the band
capacitors 10% larger; 2026-12-23, typical, schematic; 16 samples, up to eight side by side on the machine's 8
cores with other work on it). Pair errors in ps, p0 to p1 first, p9 to p0 last; the period is the mean of the 8
periods; wander is how far one pair's error moved from period to period; CPU is the simulator's (sim_cpu_s).

| sample | seed | spacing_err_ps | worst pair (signed) | pair errors p0p1 .. p9p0 | period, ps | wander, ps | CPU, s |
|---|---|---|---|---|---|---|---|
| 1 | 1 | 3.057 | p6 to p7 (+3.057) | -0.27 -2.64 -1.54 +1.82 -0.19 +0.55 +3.06 +1.45 -1.69 -0.53 | 475.36 | 0.236 | 51.0 |
| 2 | 2 | 1.648 | p3 to p4 (-1.648) | -0.47 +1.38 -0.76 -1.65 -1.28 +1.30 -0.14 -0.82 +1.19 +1.26 | 492.85 | 0.195 | 49.2 |
| 3 | 3 | 1.418 | p8 to p9 (+1.418) | -0.19 +0.26 -1.01 -1.22 -1.09 +0.70 -0.53 +0.87 +1.42 +0.77 | 472.63 | 0.326 | 47.0 |
| 4 | 4 | 1.448 | p9 to p0 (-1.448) | +1.24 -0.80 -0.44 +0.33 +0.64 +1.00 +0.30 +0.23 -1.06 -1.45 | 512.14 | 0.237 | 47.5 |
| 5 | 5 | 1.656 | p1 to p2 (+1.656) | -0.53 +1.66 +0.99 -1.54 +0.42 +0.94 -1.58 -1.47 +1.57 -0.46 | 494.21 | 0.217 | 49.3 |
| 6 | 6 | 1.720 | p4 to p5 (-1.720) | -1.17 -0.87 -0.68 +0.78 -1.72 +1.03 -0.12 +1.20 -0.16 +1.72 | 500.26 | 0.174 | 49.0 |
| 7 | 7 | 2.638 | p5 to p6 (+2.638) | -0.96 -0.51 +2.08 -0.42 -1.30 +2.64 +0.73 -2.13 -0.05 -0.08 | 487.12 | 0.311 | 48.1 |
| 8 | 8 | 2.717 | p0 to p1 (+2.717) | +2.72 -0.11 +0.06 -0.48 -0.19 -1.77 +0.39 -1.03 +0.90 -0.49 | 505.47 | 0.234 | 47.3 |
| 9 | 9 | 2.445 | p1 to p2 (+2.445) | -0.12 +2.45 -1.38 +0.90 +1.49 +0.08 -2.26 +0.37 -0.38 -1.15 | 524.38 | 0.270 | 48.8 |
| 10 | 10 | 1.773 | p2 to p3 (-1.773) | +0.71 +1.17 -1.77 +1.17 -0.15 -0.54 -0.55 +1.27 -0.88 -0.44 | 488.89 | 0.222 | 49.7 |
| 11 | 11 | 2.201 | p4 to p5 (+2.201) | +1.85 +1.37 +1.44 +0.49 +2.20 -1.30 -1.78 -1.58 -0.51 -2.18 | 517.70 | 0.281 | 49.3 |
| 12 | 12 | 2.296 | p6 to p7 (-2.296) | -1.01 +2.29 -0.76 -1.12 -2.01 +1.38 -2.30 +1.61 +0.67 +1.24 | 499.76 | 0.107 | 50.4 |
| 13 | 13 | 1.637 | p9 to p0 (-1.637) | +0.47 +1.26 +1.16 -0.92 -0.43 -0.98 +0.23 -0.32 +1.17 -1.64 | 518.72 | 0.267 | 51.8 |
| 14 | 14 | 2.293 | p9 to p0 (-2.293) | -0.49 -0.12 +2.17 -1.48 +2.04 +0.84 -0.28 -1.64 +1.27 -2.29 | 519.57 | 0.168 | 48.8 |
| 15 | 15 | 1.609 | p8 to p9 (+1.609) | +0.51 -0.78 -1.29 -1.54 -0.51 -1.24 +1.56 +1.25 +1.61 +0.43 | 492.01 | 0.273 | 48.9 |
| 16 | 16 | 2.700 | p0 to p1 (-2.700) | -2.70 +0.89 +0.43 +1.55 -2.08 +2.26 -1.45 -0.68 -0.51 +2.28 | 496.59 | 0.221 | 49.5 |

All 16 samples meet the 4 ps: 1.418 to 3.057 ps, the worst sample 1's p6 to p7 (+3.057 ps). The samples' periods
run from 472.6 to 524.4 ps (2.116 to 1.907 GHz untrimmed), each within 0.09% across its window. The nominal ring
(`--samples 0`, the same tree and day) reads 0.0326 ps (p9 to p0), period 499.99 ps. The same samples on the
former band capacitors (commit 1c01885, 2026-12-22) read 1.403 to 3.000 ps, the worst the same pair of the same
sample.

What the errors are: over the 16 samples a pair's error and that of the pair five places on (p0 to p1 and p5 to p6,
and so on) have a correlation of -0.86; half their difference is 1.23 ps rms and half their sum 0.34 ps rms. So
most of the error moves a phase pair's rising and falling crossings opposite ways, as a differential offset on
the pair does, rather than a stage's delay, which moves both the same way; which devices set it is not traced.

## Time

47.0 to 51.8 s of the simulator's CPU a sample, 786 s (13.1 minutes) for the 16 against the bench's 30 minutes of
the CI budget; the whole signoff sim took 788.3 s of user and 3.6 s of system time and 2.3 minutes of wall.

## What is left

- The extracted ring: the row's item on the extracted ring stays open until the ring is drawn; every figure here is
  the schematic's. Once the drawn ring has its layout in the configuration, this bench simulates its extracted
  netlist.
- A change of the ring or its bias (the tails' emitter degeneration among those in hand) needs the bench run again.
- What sets the worst pairs (the offsets above) is not traced to devices.
