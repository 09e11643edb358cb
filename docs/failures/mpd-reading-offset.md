# MPD bench: the search read the ring before it had settled

**Seen.** The MPD row is taken with the ring 1% off 2.0 GHz, but the mpd bench's search held the ring at
2.02 GHz in windows that ended 24 ns after the power-up, and its final run read lower. At typical (the blocks of
commit 44be24f, signoff sim, 2026-12-19, schematic) the search ended at band 4, vint 0.5637 V with its last
window at 2020.27 MHz; the final run at that vint read 2009.82 MHz edge-timed over its window (27 to 347 ns),
10.45 MHz (0.52%) below, and the post refused it (more than 1 MHz from 2.02 GHz). An earlier sampler gave 4.6
to 5 MHz below, which the deck had let stand as a reading at 0.75%. The final run's own periods show the
settling: 2011.09 MHz over 26 to 36 ns, 2010.37 over 36 to 46, 2010.10 over 46 to 56, 2010.00 over 56 to 66 ns,
then 2009.7 to 2009.95 MHz to the end (a wobble at the ring's beat with the reference, about 100 ns).

**Cause.** Every search run started from the power-up (supplies ramped from 0 V, uic) and read the ring at 14 to
24 ns, while its frequency was still falling from the power-up (the HBTs' self-heating and the bias settling):
each window was about 0.5% fast, and the secant converged on that. The final run was a separate power-up whose
window began at 27 ns and lasted 320 ns, by when the drift had ended.

**Fix (benches/mpd.sp).** One transient from the power-up to the reading's end: the search stops the run 3 ns
after each window, alters vint (or the band bits) and resumes, so the ring is never restarted, and the reading's
33 samples start at the next reference edge with nothing changed after the search's last window. The search
starts from a table of band and vint by corner (this deck's last results), takes its first window over 60 to
70 ns, and ends on the second of two windows in a row within 0.25 MHz of 2.02 GHz with nothing changed between
them.

Forms on the way that did not hold:
- One run that also read the ends of the vint range (0.30 and 0.90 V) to choose the band: after the swings to
  0.90 V and back the ring drifted at the slow corner (2064.5 MHz at 0.7399 V, then 2032.7 MHz at 0.7361 V 57 ns
  later) and the secant took 15 windows (slow, signoff sim, 2026-12-19; the reading then came out at 2020.05
  MHz, but the run took 40 minutes).
- With the present V-to-Is the ring settles later after the power-up: at slow, band 3, vint 0.60 V, it ran
  1614, 1392, 1670, 1895 and 1930 MHz over the reference periods from 10 to 60 ns and 1934.3 MHz +- 0.2 from 60
  to 200 ns (the deck's circuit, ngspice, 2026-12-19). Windows ending at 24 and 43 ns moved the band twice at
  slow on readings 20% low, so no window now ends before 70 ns.
- A run whose window measure ran past the stop (a settling ring's whole periods outlast the reference period)
  read a stale crossing and 3.99 GHz; the run now stops 3 ns after each window's end.
- The stand-in of cml_buf's input stage with its three clock pairs lumped as one Nx=3 pair on four parallel
  tails stopped the fast corner's run at 292 ns (a tail's self-heating node went to NaN); the stand-in now has
  the block's three pairs and tails.

- The first run of this form at the fast corner stopped at 82.345 ns, 9 ns after the first step (vint 0.5197
  to 0.5152 V): "The temperature limiting function received NaN", then time step too small at a stand-in tail
  (xb9.xqto2, npn13G2v Nx=3; signoff sim, schematic, 2026-12-20). The deck went on measuring stale crossings
  (958 MHz) and moved the band three times; it now ends with exit 1 when a transient stops early. See "Open"
  below.

**After the fix.** signoff sim, schematic, 2026-12-20, the blocks as committed at "cml: final 2" (its
commits changed headers only; the runs' netlists equal the blocks' circuit lines). The typical run's deck
differed from the committed one only in the other corners' table entries and the checks for a transient
that stops early:

| corner | start (band, vint) | windows | reading from | edge_freq_mhz | mpd_freq_mhz | freq_err_mhz | bubbles | time |
|---|---|---|---|---|---|---|---|---|
| typical | 4, 0.5731 V | 3 (band 4, 0.57377 V) | 107 ns | 2020.455 | 2020.625 | 0.170 | 0 | 37.6 min |
| slow | 2, 0.5700 V | 7 (band 2, 0.56149 V) | 177 ns | 2020.155 | 2020.3125 | 0.157 | 0 | 40.3 min |
| fast | 6, 0.5155 V | 2 (band 6, 0.5155 V) | 87 ns | none | none | none | none | stopped at 292.345 ns after 34.0 min |

The ring stays within 1 MHz of 2.02 GHz over each reading: over 40 ns pieces of the window it ran 2020.32 to
2020.61 MHz at typical and 2020.08 to 2020.22 MHz at slow. From the former table (band 3, 0.69 V) the slow
search took 7 windows too (band 3 to 0.90 V, then band 2) and read 2020.408 MHz edge-timed, 0.096 MHz error,
in 43.6 minutes. At slow the start's 0.5700 V read 2025.35 MHz at 70 ns against 2020.18 MHz at 165 to 175 ns
in that former run, which had held band 3 at 0.86 to 0.90 V before: the ring's frequency at a vint depends on
the run's history for some 100 ns, and the search takes it up. The times are on a machine shared with about
nine runs on eight cores; the 70 ns before the first window take about 7 minutes of each.

**The fast corner's NaN.** At fast every run stopped on a NaN 0.345 ns after a reference rising edge,
each time in xb9 (the stand-in on p9/p4): at 72.345 ns (start 0.5152 V, no step before it), 82.345 ns (the
first run), 112.345 ns (start 0.5160 V), 122.345 ns with the stand-in's clock-pair tails without
self-heating (selft = 0, start 0.5155 V; then at the gate pair xb9.xqa2), and 292.345 ns in the run of the
table above, 21 reference edges into its reading (the lumped stand-in's run had stopped at 292 ns too). The
first run's point failed the same way with rshunt = 1e12, with Sparse in place of KLU and with gmin = 1e-10
(ngspice on the run's deck), so it is a device evaluation, not the matrix solver; method = gear ran the ring
0.8% slow at 70 ns (2008.23 against 2024.06 MHz at 0.5197 V) and was not kept. A run that saved xb9's nodes
to the stop at 72.345 ns (start 0.5152 V, ngspice on the run's deck) shows nothing out of the way in the last
accepted points: vbcs dips 8 mV at the clock edge (1.005 to 0.997 V), the gate's tail node at 0.87 V, both
tails' emitters at 0.193 V; the NaN comes within a step's iterations. The cause within the stand-in is not
found. That run also took 34.0 minutes to 292 ns of its 407: about 48 minutes whole at that pace, over the 45
minutes that the bench's entry then gave it.

**Fix.** The stand-in is gone: the bench loads the ring with the ten whole cml_buf, enabled, each output pair on
a lane's 50 fF a side, as the ring bench and the top do (the ring bench had run them at fast with no NaN). At
fast the reading then ran through: freq_err_mhz 0.0483 (mpd_freq_mhz and edge_freq_mhz 2020, no bubble), the
search in band 6 at 0.5177 V after 3 windows, 41.1 minutes on a machine running about ten runs on eight cores
(signoff sim of the mpd bench at fast, a copy of commit bed77c6 with this change, 2026-12-20, schematic); in the
same copy typical read 0.0869 MHz (band 4, 0.5773 V, 32.2 minutes) and slow 0.1196 MHz (band 2, 0.5697 V, one
bubble, 29.0 minutes). The bench's entry gives it 90 minutes.
