# The transistor loop bench: its development runs

The bench `loop` (`sim/loop_bench.py`, its entry in `signoff/opphase.toml`, `make loop CORNER=typ`) runs the
whole analog top `opphase` as transistors with the logic `opphase_ctrl` acting through d_cosim (Icarus). This page
keeps the record of its development runs, newest first; each figure names its run, and all are from the
transistor schematic (and the loop model, for the comparison), none from an extracted layout.

## The bench on its own pre-stage: three pieces of one timeline (commits da5b3ed on)

**What runs.** The pre-stage (sim/loop_prestage.py, measure) measures, at the corner, what plans the pieces: the
ring loaded as in the top at the ladder's taps about 2.0 GHz and its K_prop (benches/loop_ring.sp), the pfd and
both pumps driven as the top drives them from the calibration's vint and pc (benches/loop_pump.sp: the static
error, the pumps' currents, the pfd's overlap, refbuf's delay), the loop filter (sim/lf.sp) and the divider chain
(sim/divchain.sp), two ngspice runs at once. From the ring's taps it takes the band and pc by the logic's own
rules (model/calibration.py, which tests/logic/tb_trim.sv checks against the RTL) and a one-band, one-pc
parameter set for the model. The plan (sim/loop_run.py, plan) sets each piece's state at its first reference
edge; then three pieces run side by side, each one ngspice run of `benches/loop.sp` from the supply ramp, and the
model runs on piece B's timeline.

| piece | its edges at the PFD | what it gives |
|---|---|---|
| A | the start error (300 ps from the settled error, the slow modes without a share), 20 edges of pull-in, then a ten-edge lock window | start_err_ps (its first edge), its part of lock_err_ps and of drift_ps (the window) |
| B | the settled state, 4 edges, the 50 ps reference step and its 20 edges | its part of lock_err_ps and of drift_ps (the 4 edges before the step), the agreement (the step's 20 edges against the model's from B's own start) |
| C | the settled state with the outputs on, 6 edges, then the reference stopped for 8 cycles | power_mw and spur_dbc (its 6 locked edges: 5 whole periods), lor_periods |

**What each figure is taken over.**
- start_err_ps: |fb - ref| at piece A's first reference edge.
- lock_err_ps: the largest |fb - ref| over A's ten-edge lock window after its pull-in and over B's four edges
  before its step, the larger of the two.
- drift_ps: the change of the error across each of those two windows (the least-squares line through the
  window's errors, its change from the first edge to the last), the larger magnitude of the two. A settled loop
  has none; the aim is 2 ps or less at every corner (no row).
- lor_periods: reference periods from C's last reference edge to the logic's lor flag.
- min_pulse_pct: the narrowest high or low pulse of any output, from each piece's first reference edge to its
  end, the narrowest of the three pieces.
- power_mw: both supplies of the top, averaged from C's first edge to its last locked edge (the ten outputs and
  the monitor on from the preset; the logic's buffers on a supply of their own).
- spur_dbc: the larger 100 MHz sideband of output 0 over C's locked edges (5 whole reference periods).
- agree_pct: the largest difference of the model's error from the transistors' over B's 20 edges after the
  step, each from its own value at the last edge before it, as a share of the 50 ps step. The model starts
  settled at the error that B's first edge read (sim/loop_bench.py, model_comparison): its own settled vprop -
  vcm and ring offset, its PFD taking every reference edge later by that error less its own settled error
  (sim/loop_run.py, model_run's pfd_shift), so that the two differ by what their loops do.
Each piece's own figures are printed too, with its prefix (a_, b_, c_), and its plan, its preset and, for B and C,
the ring's offset from vint alone as read over their locked edges (b_start_offset_ppm: the error's slope gives the
ring's mean frequency, K_prop times the mean vprop - vcm is taken out; b_miss_ppm: that less the plan's).

**The settled state.** B and C start where the transistors' pfd and pumps hold vint: the pre-stage's static error
(where cp_int's charge per cycle is zero in the pump deck) less the ladder's leak into vint, with the vprop - vcm
that cp_prop's charge there gives (sim/loop_prestage.py, settled_state), and the ring's offset from vint alone
that cancels K_prop times that vprop - vcm. A starts 300 ps from that error where the loop's two slowest modes get
no share (sim/loop_run.py, lag_start: the loop's state matrix with the proportional path's 3.5 ns lag, PROP_LAG,
`docs/failures/loop-start-fast-mode.md`). start_envelope gives A's worst deviation and drift over its window when
K_prop, K_int, I_int, I_prop and the kick are each 5% off, the ring 50 kHz off and the lag 1 ns off (2187 cases;
`python3 sim/loop_bench.py --params P --envelope BAND PC VINT` prints it by pull-in length; tests/test_loop_bench.py
checks it against an integration of the loop's equations).

**The start of each piece** (sim/loop_run.py, T_DZ, T_RING0, T_MEAS, T_REL_MIN, with their reasons there): vprop -
vcm zeroed at 60 ns, the ring timed over 100 to 130 ns (its settling from the ramp and cp_prop's replica ringing
at 32 to 50 MHz: `docs/failures/cp_prop-replica-ringing.md`) and vint trimmed at 130 ns, div5 released after 134 ns,
the first reference edge some 4 ns later.

**The whole run of d5f5f7f** (`.ci/run` in a clean clone with an empty HOME, 8 cores, 2026-12-23, transistor
schematic and model; TRIM_NUM's reset value 2300 and the pre-stage's trim readings at the bias block's own taps,
the same ring and blocks as the run of f9225c1 below; the loop bench at each corner by signoff sim the same day
read every figure the same):

| figure | typical | slow | fast | row |
|---|---|---|---|---|
| pre-stage: band, pc, vint of 2.0 GHz | 4, 11, 0.7499 V | 2, 15, 0.7476 V | 6, 9, 0.6544 V | |
| pre-stage: the trim's gain (tenths), TRIM_NUM / gain | 149.47, 15.39 | 122.52, 18.77 | 179.75, 12.80 | |
| pre-stage: K_int, K_prop (MHz/V) | 778.9, 255.9 | 700.9, 214.2 | 870.5, 283.1 | |
| the trimmed loop: bandwidth (MHz), peaking (dB) | 2.023, 0.839 | 2.290, 0.559 | 1.857, 1.316 | trim_bandwidth, trim_peaking: met |
| the loop's modes (ns) | 3.48, 25.3, 95.2, 722 | 3.48, 40.7, 60.8, 1142 | 3.47, 18.4, 146, 370 | |
| A's plan: worst / drift / no error (ps) | 9.44 / 6.33 / 0.12 | 12.27 / 8.27 / 2.28 | 9.37 / 7.06 / 0.006 | |
| start_err_ps (A) | 295.15 | 295.71 | 277.87 | lock_start, >= 250: met |
| lock_err_ps (A's window / B's four edges) | 5.00 (5.00 / 3.40) | 7.60 (7.60 / 2.22) | 18.50 (18.50 / 7.02) | lock_typ, lock_corners, <= 20: met |
| drift_ps (A's window / B's edges) | 1.92 (0.94 / -1.92) | 3.71 (2.00 / 3.71) | 4.40 (4.40 / -1.07) | aimed at 2 |
| lor_periods (C) | 3.057 | 2.013 | 3.063 | lor_flag, <= 4: met |
| min_pulse_pct | 49.20 | 49.21 | 48.91 | min_pulse, >= 45: met |
| power_mw (C) | 68.62 | 58.32 | 80.49 | power, <= 120 at typical: met |
| agree_pct (B) | 5.021 | 11.16 | 11.44 | model_agreement, <= 20: met |
| spur_dbc (C) | -51.49 | -48.63 | -54.81 | ref_spur (stretch), <= -35 |
| b_miss_ppm | +11.1 | -196.5 | +7.2 | |
| CPU minutes: pre-stage / A / B / C | 10.8 / 29.4 / 24.6 / 18.4 | 11.7 / 27.1 / 22.3 / 16.4 | 12.7 / 37.4 / 33.5 / 23.4 | |
| wall minutes: pre-stage / the whole command | 11.1 / 58.1 | 11.7 / 56.2 | 13.2 / 67.2 | |

A's pull-in: under 20 ps from its 7th edge (typical) and 10th (slow); at fast under 20 at its 5th and 6th, then
past it from the 7th (-21.3 ps) to the 18th, at most -26.6 ps at its 10th, and under 20 again from its 19th
(signoff/pending, loop-fast-lock): the overshoot is that of pc 7 (-26.3 ps in the run below), though the plan's
loop at pc 9 is better damped. A's last edges read -4.2 (typical), +7.6 and rising (slow) and -14.0 ps (fast).

**The whole run of f9225c1** (`.ci/run` in a clean clone with an empty HOME, 8 cores, 2026-12-23, transistor
schematic and model; the ring with the band capacitors of the slowest band's placement, 10% larger than in the
runs below):

| figure | typical | slow | fast | row |
|---|---|---|---|---|
| pre-stage: band, pc, vint of 2.0 GHz | 4, 9, 0.7499 V | 2, 12, 0.7476 V | 6, 7, 0.6544 V | |
| pre-stage: K_int, K_prop (MHz/V) | 778.9, 255.9 | 700.9, 214.2 | 870.5, 283.1 | |
| pre-stage: settled error (ps) | -5.26 | -10.93 | -8.65 | |
| the loop's modes (ns) | 3.48, 23.8, 125, 584 | 3.48, 33.1, 92.0, 927 | 3.48, 17.7, 256, 256 | |
| A's plan: worst / drift / no error (ps) | 11.23 / 7.19 / 0.07 | 12.31 / 7.67 / 0.74 | 11.52 / 8.14 / 0.004 | |
| start_err_ps (A) | 294.92 | 295.18 | 278.47 | lock_start, >= 250: met |
| lock_err_ps (A's window / B's four edges) | 5.74 (5.74 / 3.87) | 8.17 (8.17 / 2.10) | 19.55 (19.55 / 5.35) | lock_typ, lock_corners, <= 20: met |
| drift_ps (A's window / B's edges) | 1.86 (1.33 / -1.86) | 4.15 (4.15 / 3.69) | 4.19 (4.19 / -0.85) | aimed at 2 |
| lor_periods (C) | 3.051 | 2.012 | 3.056 | lor_flag, <= 4: met |
| min_pulse_pct | 49.14 | 49.19 | 48.88 | min_pulse, >= 45: met |
| power_mw (C) | 68.62 | 58.30 | 80.48 | power, <= 120 at typical: met |
| agree_pct (B) | 5.512 | 14.10 | 14.59 | model_agreement, <= 20: met |
| spur_dbc (C) | -51.37 | -48.59 | -53.63 | ref_spur (stretch), <= -35 |
| b_miss_ppm | +13.5 | -187.3 | +1.8 | |
| CPU minutes: pre-stage / A / B / C | 10.2 / 28.8 / 25.0 / 19.1 | 10.8 / 25.7 / 23.1 / 17.5 | 11.7 / 37.7 / 31.9 / 23.7 | |
| wall minutes: pre-stage / the whole command | 10.8 / 57.8 | 11.5 / 55.3 | 12.2 / 68.1 | |

A's pull-in: under 20 ps from its 7th edge (typical) and 8th (slow); at fast under 20 at its 5th and 6th, then
past it from the 7th (-21.2 ps) to the 20th, at most -26.3 ps at its 10th and 11th, and under 20 again from its
21st (signoff/pending, loop-fast-lock). A's last edges read -4.7 (typical), +8.2 and rising (slow) and -15.4 ps
(fast). The model's agreement, which missed at slow and fast on the former ring (24.29 and 27.16%, below), is met
at every corner; what changed it was not traced beyond the runs' operating points (2.0 GHz at 0.75 V in band 4 /
band 2 and 0.65 V in band 6, against 0.63 V in band 4, 0.66 V in band 2 and 0.70 V in band 7).

**Runs of 324d2a6** (`signoff sim signoff/opphase.toml loop --corner C`, the three corners at once on the 8 cores,
2026-12-22, transistor schematic and model; the bench's plots were not drawn in these runs: the shell had no
matplotlib, and the bench stopped there, after every figure was printed, with exit 1):

| figure | typical | slow | fast | row |
|---|---|---|---|---|
| pre-stage: band, pc, vint of 2.0 GHz | 4, 9, 0.6296 V | 2, 11, 0.6595 V | 7, 7, 0.6976 V | |
| pre-stage: K_int, K_prop (MHz/V) | 801.2, 269.1 | 708.8, 223.5 | 856.4, 281.4 | |
| pre-stage: settled error (ps) | -11.74 | -15.02 | -6.68 | |
| the loop's modes (ns) | 3.48, 24.2, 117, 580 | 3.48, 32.4, 97.9, 860 | 3.48, 17.8, 249, 249 | |
| A's plan: worst / drift / no error (ps) | 10.62 / 7.00 / 0.08 | 12.53 / 7.76 / 0.66 | 11.27 / 7.94 / 0.004 | |
| start_err_ps (A) | 282.90 | 284.05 | 283.06 | lock_start, >= 250: met |
| lock_err_ps (A's window / B's four edges) | 10.47 (10.47 / 9.98) | 12.08 (5.79 / 12.08) | 16.08 (16.08 / 1.06) | lock_typ, lock_corners, <= 20: met |
| drift_ps (A's window / B's edges) | 1.30 (1.30 / -0.05) | 5.12 (5.12 / 2.88) | 1.14 (0.69 / -1.14) | aimed at 2 |
| lor_periods (C) | 3.053 | 3.040 | 3.055 | lor_flag, <= 4: met |
| min_pulse_pct | 49.14 | 49.17 | 48.89 | min_pulse, >= 45: met |
| power_mw (C) | 68.24 | 58.09 | 80.65 | power, <= 120 at typical: met |
| agree_pct (B) | 12.25 | 24.29 | 27.16 | model_agreement, <= 20: met at typical only |
| spur_dbc (C) | -50.45 | -48.74 | -54.13 | ref_spur (stretch), <= -35 |
| b_miss_ppm | -16.5 | -117.4 | -9.2 | |
| CPU minutes: pre-stage / A / B / C | 6.7 / 25.3 / 21.3 / 15.1 | 6.8 / 22.2 / 18.8 / 13.3 | 9.7 / 32.9 / 28.4 / 20.4 | |
| wall minutes: pre-stage / the whole command | 5.6 / 33.0 | 5.7 / 29.9 | 8.5 / 43.3 | |

The whole run of b861090 (`.ci/run` in a clean clone, 2026-12-22, 8 cores carrying up to 15 simulations) read
the same figures to four digits; there the three corners took 72.6, 65.2 and 92.4 CPU minutes (230.2 of the 330)
and 44.9, 42.8 and 55.2 minutes of wall, the fast one within the chain's 60, and the plots were drawn
(`docs/img/loop_piece_a.png`, `_b`, `_c`).

(The whole commands' CPU: 68.8, 61.4 and 91.8 minutes, from /usr/bin/time; 222 for the three, within the loop's
330; the fast corner's 43.3 minutes of wall, within the chain's 60.)

What the runs show (each read from its pieces' errors, `loop_errors.txt`, and waveforms):
- A's pull-in follows its plan: 283 ps at the first edge, under 20 ps from its 6th edge (typical), 7th (slow) and 5th
  (fast). Its window then moves towards where the transistors settle, which is not the pre-stage's settled error:
  at typical from -15.5 ps (its 12th edge) to -9.4 ps (its last), at slow from -10.6 ps to -0.35 ps and still rising
  0.5 ps an edge, at fast flat at -16.8 to -15.2 ps where the pre-stage gives -6.68 (`signoff/pending`,
  loop-static-offset).
- B starts on the pre-stage's settled state and walks towards the same place: at slow from -10.3 to -7.4 ps across
  its four edges before the step, the ring 117 ppm below the plan's offset (loop-ring-offset). The model, settled
  at B's first error, does not walk, and the agreement takes the walk in: 24.29% at slow.
- At fast the transistors' step comes back 32 ps in its 20 edges, slower than the model's. The model alone on the
  same pre-stage and the same transistor run, its K_prop (the pre-stage's, from a 0.1 V step of vprop - vcm in
  the ring deck) scaled by 0.65, reads 6.60% at fast, where it reads 24.69% at typical and 35.38% at slow (runs of
  the model alone, not of the bench): the proportional path's gain as the loop sees it is about 0.65 of the
  measured K_prop at fast only (loop-prop-path). v2i_prop's pair is linear over +-0.15 V (its header), so the
  0.1 V step is not the cause; what is, is not found.

## The bench on the model bench's pre-stage (commits b6e2fe1 to caa6c54)

**What runs.** The pre-stage measures what plans the pieces at the corner and calibrates the model with the logic
(sim/loop_bench.py, prestage: today the model bench's block benches on two cores, refbuf, and the model's cold
start with the logic to 16.005 us, which gives the band and pc). The plan (sim/loop_run.py, plan) sets each
piece's state at its first reference edge from the loop's linear model and a 300-edge run of the model. Then three
pieces run side by side, each one ngspice run of `benches/loop.sp` from the supply ramp (three ngspice runs at once;
two during the pre-stage), and the model runs on piece B's timeline. The pieces are segments of one timeline: the
start, the pull-in, the lock window, the step and its 20 cycles, the reference stopped.

| piece | its edges at the PFD | what it gives |
|---|---|---|
| A | the start error (300 ps from the settled error, the slow modes without a share), 20 edges of pull-in, then a ten-edge lock window | start_err_ps (its first edge), its part of lock_err_ps and of drift_ps (the window) |
| B | the settled state, 4 edges, the 50 ps reference step and its 20 edges | its part of lock_err_ps and of drift_ps (the 4 edges before the step), the agreement (the step's 20 edges against the model's from B's own start) |
| C | the settled state with the outputs on, 6 edges, then the reference stopped for 8 cycles | power_mw and spur_dbc (its 6 locked edges: 5 whole periods), lor_periods |

**What each figure is taken over.**
- start_err_ps: |fb - ref| at piece A's first reference edge.
- lock_err_ps: the largest |fb - ref| over A's ten-edge lock window after its pull-in and over B's four edges
  before its step, the larger of the two.
- drift_ps: the change of the error across each of those two windows (the least-squares line through the
  window's errors, its change from the first edge to the last), the larger magnitude of the two. A settled loop
  has none; the aim is 2 ps or less at every corner.
- lor_periods: reference periods from C's last reference edge to the logic's lor flag.
- min_pulse_pct: the narrowest high or low pulse of any output, from each piece's first reference edge to its
  end, the narrowest of the three pieces.
- power_mw: both supplies of the top, averaged from C's first edge to its last locked edge (the ten outputs and
  the monitor on from the preset; the logic's buffers on a supply of their own).
- spur_dbc: the larger 100 MHz sideband of output 0 over C's locked edges (5 whole reference periods).
- agree_pct: the largest difference of the model's error from the transistors' over B's 20 edges after the
  step, each from its own value at the last edge before it, as a share of the 50 ps step. The model starts
  settled at the error that B's first edge read (sim/loop_bench.py, model_comparison): its own settled vprop -
  vcm and ring offset, its PFD taking every reference edge later by that error less its own settled error
  (sim/loop_run.py, model_run's pfd_shift), so that the two differ by what their loops do.
Each piece's own figures are printed too, with its prefix (a_, b_, c_), and its plan, its preset and, for B and C,
the ring's offset from vint alone as read over their locked edges (b_start_offset_ppm: the error's slope gives the
ring's mean frequency, K_prop times the mean vprop - vcm is taken out; b_miss_ppm: that less the plan's).

**The settled state.** B and C start where the loop settles: the phase error (the transistors' static error when
the pre-stage measures it, else the model's), vprop - vcm and vint from the last 100 edges of the model's 300-edge
run, and the model ring's offset at that vint. A starts 300 ps from that error.

**The start's pull-in.** A starts 300 ps from the settled state where the loop's two slowest modes get no share, so
that its error falls with the two fast ones alone. The loop's linear model here (sim/loop_run.py, lag_matrix) is
model/loop_design.py's state matrix with one state more: the ring follows vprop - vcm through v2i_prop and the
ring's tail over a first-order lag (PROP_LAG, 3.5 ns, from piece A's pull-in at fast:
`docs/failures/loop-start-fast-mode.md`; the pre-stage's "prop_lag" takes its place when it gives one), and the
kick's share at the first edge is what that lag has passed of the decaying vprop - vcm (kick_share). The plan is a
few per cent off the transistors (K_prop, K_int, the pumps, the kick that sets vprop - vcm, the ring's trim, the
lag), and each error gives the slow modes a share. sim/loop_run.py's start_envelope takes every combination of
K_prop, K_int, I_int, I_prop and the kick each -5%, 0 or +5% off, the ring's offset -50, 0 or +50 kHz off and the
lag -1, 0 or +1 ns off (2187 cases) and gives the largest deviation from the settled error over the ten-edge window
and its largest drift;
`python3 sim/loop_bench.py --params P --envelope BAND PC VINT` prints it by pull-in length, and
tests/test_loop_bench.py checks the start against an integration of the loop's equations (scipy's LSODA) and the
envelope against their matrix exponential over the same cases. On the model bench's block benches at each corner
(commit 0bbd6f7's blocks, `signoff sim` of the bench model, 2026-12-21, schematic; band, pc and vint of 2.0 GHz
from that bench's cold start):

| pull-in edges | typical (band 4, pc 10; modes 3.5, 25.0, 98.7, 709 ns) | slow (band 2, pc 14; 3.5, 41.8, 58.0, 1333 ns) | fast (band 7, pc 8; 3.5, 18.1, 164, 354 ns) |
|---|---|---|---|
| 10 | 28.6 (drift 19.9, no error 5.84) | 49.6 (37.1, 28.4) | 25.0 (16.1, 1.31) |
| 14 | 17.9 (12.0, 1.18) | 27.7 (20.0, 10.9) | 17.7 (11.6, 0.14) |
| 18 | 11.9 (7.91, 0.24) | 16.3 (11.2, 4.20) | 12.4 (8.60, 0.02) |
| 20 | 9.70 (6.44, 0.11) | 12.7 (8.42, 2.60) | 10.3 (7.33, 0.005) |
| 22 | 7.89 (5.34, 0.05) | 9.94 (6.44, 1.61) | 8.39 (6.35, 0.002) |

(ps: the worst |deviation| over the ten-edge window, with the worst drift across it and the deviation with no
error in brackets.) 20 edges keep the worst case 7 ps or more under the row's 20 ps at every corner, room for the
transistors' static error (3.6 to 4.1 ps in the development runs of 2026-12-21). The slow corner sets it: the
faster of the two modes that its start keeps is 41.8 ns (the proportional path at pc 14), so that 2.6 ps of the
300 are left at the window's first edge with no plan error at all. The worst-case drift (6.4 to 8.4 ps) is over
the 2 ps aimed at: the runs below give the drift that the transistors have. Without the lag in its plan
(the three-state fast mode, commit 5eb3624) the worst cases at 18 edges read 9.95 / 11.8 / 10.3 ps, but the
transistors' pull-in at fast (below) overshot to -39.7 ps, which no case of that box reached. A start that
minimises the worst |deviation| instead (a numerical search over the start's ring offset and vprop - vcm, in the
three-state model at slow) brought it from 15.2 to 9.9 ps at 16 edges by letting the error cross zero inside the
window (its drift 13 ps): a transient, not lock, and not taken.

**The start of each piece** (sim/loop_run.py, T_DZ, T_RING0, T_MEAS, T_REL_MIN, with their reasons there): vprop -
vcm zeroed at 60 ns, the ring timed over 72 to 90 ns and vint trimmed at 90 ns, div5 released after 94 ns, the
first reference edge some 4 ns later. These are set by how long the top takes to settle from its supply ramp, and
shorten with a faster power-up of the bias block.

**Development runs** (`signoff sim signoff/opphase.toml loop --corner C`, each with the bench's own pre-stage,
transistor schematic and model, 2026-12-21, a machine carrying 5 to 9 simulations on its 8 cores): typical and
slow on commit 64e03f2, fast on commit 5821c1e (the same bench; that commit changed only its record and tests).
A run of the same blocks' parameters through the model bench (`--params`) gives the same pre-stage figures: the
fast corner's calibration read the same lock time, band, pc and vint both ways.

| figure | typical | slow | fast | row |
|---|---|---|---|---|
| start_err_ps (A) | 295.15 | 302.87 | 293.52 | lock_start, >= 250 |
| lock_err_ps (A's window / B's four edges) | 6.20 (5.75 / 6.20) | 8.75 (3.81 / 8.75) | 10.59 (2.26 / 10.59) | lock_typ, lock_corners, <= 20 |
| drift_ps (A's window / B's edges) | 3.00 (0.23 / 3.00) | 3.21 (-0.04 / 3.21) | 0.78 (0.78 / 0.06) | aimed at 2 |
| lor_periods (C) | 2.017 | 3.050 | 2.019 | lor_flag, <= 4 |
| min_pulse_pct (the narrowest piece) | 49.16 | 49.21 | 48.87 | min_pulse, >= 45 |
| power_mw (C) | 68.24 | 58.10 | 80.65 | power, <= 120 at typical |
| agree_pct (B) | 16.38 | 4.736 | 14.22 | model_agreement, <= 20 |
| spur_dbc (C) | -51.08 | -49.27 | -53.72 | ref_spur (stretch), <= -35 |
| A's plan: worst / drift / no error, ps | 9.70 / 6.44 / 0.11 | 12.7 / 8.43 / 2.61 | 10.3 / 7.33 / 0.005 | |
| B's ring at its edges less its trim (b_miss_ppm) | -184.8 | -205.4 | -69.1 | |
| CPU minutes: pre-stage / A / B / C (all the run's children) | 18.9 / 24.9 / 21.4 / 14.9 (80.8) | 19.3 / 23.2 / 19.4 / 13.2 (75.8) | 21.0 / 30.9 / 26.1 / 18.0 (96.7) | |
| wall minutes: pre-stage / A / B / C (the whole command) | 11.5 / 26.5 / 23.2 / 16.4 (38.8) | 11.5 / 24.4 / 20.5 / 14.4 (36.7) | 13.7 / 31.0 / 26.2 / 18.0 (45.4) | |

**Time.** The three corners took 253 CPU minutes (80.8 + 75.8 + 96.7, every child of the command: the block
benches, the model's runs, the pieces), within the loop's 330; the longest chain, the fast corner's pre-stage and
its piece A, took 45.4 minutes of wall, within the 60, on a machine carrying 5 to 9 simulations. The sign-off run
carries more at its start (the loop's three corners with their pools and five more runs: 14 simulations on 8
cores), which stretches each run by 10 to 50% (the CI budget page). The pre-stage here is the model bench's block
benches (its ring bench 11 to 13 minutes of one core); the pieces spend their first 98 ns settling from the supply
ramp, about 30% of their simulated time (25% of A's, 41% of C's).

What the runs show (each read from its pieces' errors, `loop_errors.txt`, and waveforms):
- A's window is flat at every corner (0.23, -0.04 and 0.78 ps across its ten edges, at 5.5, 3.7 and 1.9 ps): the
  start with the lag fell with its fast modes alone (slow: 302.9, 242.3, 187.4, ... 6.8 ps at edge 14, 4.2 at
  edge 17; fast: 293.5, 166.6, 91.2, 48.4, 25.2, 11.4, 4.4, 0.3, -1.2, -2.3 ps at edge 9, then within 2.3 ps). The
  bench of commit 5eb3624, without the lag in its plan (18 edges of pull-in; `--params` at fast, 2026-12-21),
  overshot at fast to -39.7 ps and came back over the 176 ns mode: lock_err_ps 14.27, its window's drift 14.58
  ps, agree_pct 17.26 (`docs/failures/loop-start-fast-mode.md`).
- B is not settled where it starts: its error walks 3.0 ps (typical) and 3.2 ps (slow) across its four edges
  before the step. Two differences from the transistors' settled state, which A's settled window shows: vprop -
  vcm settles at 1.1 mV (typical) and 1.75 mV (slow) in A's window, where the model's settled state, B's start,
  holds 0.08 and 0.05 mV; and the ring's offset from vint alone reads 175 to 205 ppm below its trim at B's first
  edges (b_miss_ppm -184.8 typical, -205.4 slow, -69.1 fast), as the ring still settles through its timing
  window (72 to 90 ns; the windows of the same deck's start read some 200 ppm lower from 90 ns than over 70 to 90
  ns, `sim/loop_run.py`, T_RING0). The two partly cancel: the vint that the settled loop holds is 135 to 185 ppm
  below the model's point. A start on the transistors' settled state needs both, and a ring timed after it has
  settled: the pre-stage's static error of the PFD and pumps as the top drives them, with their settled vprop -
  vcm, and a faster start of the top.
- The agreement follows B's walk: the model starts settled at B's first error, the transistors walk, and the
  model's step differs from theirs by up to 8.2 ps (typical, at the step's 13th edge). The same transistor runs
  compared with the model started otherwise (the model alone, 2 to 3 s each, run after the bench): settled at B's
  first error 16.38 / 4.74 / 14.00% (typical / slow / fast, the last on the run of 5eb3624; the bench's way since
  64e03f2, 14.22% in the fast run above), from B's measured
  ring offset and vprop - vcm 12.89 / 21.33 / 17.26%, from the plan's ring offset and the measured vprop - vcm
  (the way of the bench before) 14.94 / 5.30 / 7.73%: the figure moves by up to 16 points with the model's start
  alone, so that it measures the start more than the two loops' steps. The bench keeps the settled start, chosen
  before these comparisons for its reason (the model then differs from the transistors by their loops alone);
  the row is met at every corner, the typical one with 3.6 points to spare.
- At fast the step (B) fits the linear model with the proportional path's gain (I_prop, K_prop or rp) at 0.65
  of the plan's (`docs/failures/loop-start-fast-mode.md`); at typical the transistors' step comes back faster
  than the model's, at slow the two agree within 2.4 ps.

## Two pieces, a start on the fast mode set in each piece (commits 68cb24c to 0bbd6f7)

After the block benches (on two cores) and the model's calibration with the logic (band, pc), the bench plans
each piece's state at its first reference edge from the loop's linear model and the model at the corner
(sim/loop_run.py, plan), and runs the two pieces side by side, each one ngspice run from the supply ramp:
- A: 300 ps of start error, with the ring's offset from vint alone and vprop - vcm on the fastest mode's
  eigenvector, so that the error falls with that mode alone (23 ns at typical); 11 edges of pull-in, 4 edges
  (lock_err_ps's part), then the reference stopped for 8 edges with the outputs on (lor_flag);
- B: the model's settled state (a 300-edge run of the model from A's start), its ten edges before the 50 ps step
  (the row's ten cycles: lock_err_ps, the power and the spur) and the step's 20 (model_agreement, with the
  model on B's timeline from B's own start state).
Each piece sets its own start at 90 ns (benches/loop.sp): it times the ring over 72 to 90 ns and trims vint by a
charge pulse, kicks vprop - vcm by a charge pulse before div5's release, and places the reference's first edge.
No probe run. `docs/failures/loop-run-pieces.md` gives the reasons and the development runs. The bench is not
in the sign-off run: signoff starts its corners after the model, pump and MPD benches' nine runs, and its fast
corner would end past CI's 120 minutes (`signoff/pending`, loop-run-time); at 20 ps steps, tried for that, two of
its pieces stopped on a time step in the bias block.

Development runs of this bench (`signoff sim` of the bench with the model's parameters from
the model bench of the whole run of 5b7cd48 at each corner, in place of the block benches; transistor schematic
and model; 2026-12-21, a machine carrying 8 to 10 simulations). Piece A ran 14 edges of pull-in (now 11) and its
start error carried the kick's phase estimate that the deck has since dropped; at typical B ran from the
calibration's state in its first run (lock_err 18.84 ps, a 16 ps drift) and from the model's settled state in its
second (below); neither run had vprop - vcm zeroed before the ring was timed (commit 68cb24c has it):

| figure | typical | slow | fast | row |
|---|---|---|---|---|
| start_err_ps (A) | 344.5 | 332.0 | 360.7 | lock_start, >= 250 |
| A's error under 20 ps from edge | 7 | 9 | 6 | |
| A's last edges (its settled error) | 4.1 ps | 3.6 ps | -3.7 ps | |
| lock_err_ps (B's ten edges before the step) | 11.38 | 13.03 | 11.53 | lock_typ, lock_corners, <= 20 |
| B's drift over those edges | 6.78 ps | 7.34 ps | -3.32 ps | |
| lor_periods (A) | 3.057 | 2.013 | 3.060 | lor_flag, <= 4 |
| min_pulse_pct | 49.13 | 49.15 | 48.77 | min_pulse, >= 45 |
| power_mw | 68.16 | 58.03 | 80.54 | power, <= 120 at typical |
| agree_pct | 8.459 | 3.738 | 7.861 | model_agreement, <= 20 |
| spur_dbc (B) | -53.24 | -52.63 | -55.41 | ref_spur (stretch), <= -35 |
| CPU minutes, A / B | 34.3 and 41.8 / 46.4 | 34.1 / 38.2 | 53.0 / 59.2 | |

## The bench in two pieces with a probe (commits eee200a to 5b7cd48)

The timeline is set by the rows, not by the logic's lock count: the logic's CTRL[2] turns the ten outputs on from
the preset (`docs/logic.md`), so power and min_pulse need no lock flag. After the block benches and the model's
calibration with the logic (band, pc and the locked state at the corner), a probe of piece A to 99 ns times the
transistor ring and trims both pieces' vint; then two pieces of the whole top run side by side, each one ngspice
run from the supply ramp on its own core:
- A: the start error (the slow-mode rule's e0, fb late) pulled in over 42 reference edges, its lock window the
  last ten (edges 32 to 41): lock_start, lock_err (its part), power and the spur over the window;
- B: from the model's locked state, ten edges, the 50 ps reference step and its 20 edges (the model on the same
  timeline, each error from its own pre-step value: model_agreement), then the reference stopped for 8 edges:
  lor_flag; lock_err's other part is B's ten edges before the step; min_pulse over both pieces.
`docs/failures/loop-run-pieces.md` gives the reasons, what was tried and dropped (a start from a snapshot of node
voltages), and what sets the pieces' length.

Development run at typical (commit 79a5471's loop_main, 2026-12-21, transistor schematic with the logic through
d_cosim; the model's parameters from a model bench run of the same blocks at typical, and the trim from an
earlier probe's ring miss, +347 kHz at B's vint; a loaded machine):

| figure | value | row |
|---|---|---|
| start_err_ps | 326.3 | lock_start, >= 250: met |
| lock_err_ps | 20.0008 (A's window 6.92; B's ten edges before the step 20.0008) | lock_typ, <= 20: missed by 0.0008 |
| lor_periods | 2.015 | lor_flag, <= 4: met |
| min_pulse_pct | 49.52 | min_pulse, >= 45: met |
| power_mw | 68.15 | power, <= 120: met |
| agree_pct | 24.48 | model_agreement, <= 20: missed |
| spur_dbc | -52.86 | ref_spur (stretch), <= -35 |
| CPU minutes | A 62.1, B 57.0, probe 11.7, block benches and calibration 36.6 (of its sign-off attempt at eee200a) | about 170 a corner |

Piece B starts at the model's settled error as the model's timeline reads it (+17.6 ps at B's start), which
takes lock_err to the limit and the agreement past its own: the model run reads fb's first edge through a
dac_bridge with 20 ps edges, 10 ps late (since read within 0.5 ps: commit 68cb24c). Slow and fast were not run with
this bench. Its sign-off attempt (`signoff sim` at eee200a, 2026-12-21) ran its block benches and calibration
(27.2 and 2.8 minutes of wall) and then stopped: its deck was edited in the tree while it ran, and the pieces
read the edited deck ("Undefined parameter [probe]").

## The single-run bench (1.23 us, until commit 6243a57)

`benches/loop.sp` is the analog top `opphase` with every block as transistors; `opphase_ctrl` runs in Icarus
through d_cosim, its outputs through bridges into the kit's sg13g2_buf_1 cells. The bench loop
(`sim/model_bench.py --loop`, `make loop CORNER=typ`) measures the blocks, runs the model's calibration with the
logic, and starts the transistor loop from that state: the band and `pc` that the logic chose, in its control
register's reset value (its preset mode: the loop closed, the outputs off), vint at the model's 2.0 GHz point
moved so that the loop's slowest mode has no share of the start, then trimmed by a probe run of the deck to its
preset check (81 ns) that times the transistor ring there. It then settles 77 reference cycles (the logic's
lock count needs 64 inside its window, so that the lock flag can rise inside the lock window), holds a 10-cycle
lock window, takes a 50 ps reference step for 20 cycles and stops the reference for 8, and runs the model on the
same timeline for the comparison: 1.23 us of the whole top, about two hours of one core a corner, so it is not in
the sign-off run.

Development runs at the three corners (`make loop`'s command on commit 7568b3e in a copy, 2026-12-20, transistor
schematic and model) found two things:
- the bridge that passed fb, ref and q0..q9 to the logic had two thresholds, and Icarus took each edge's pass
  through the unknown state between them as a second edge: the logic saw every edge twice
  (`docs/failures/loop-bench-double-edges.md`; the deck now has one threshold at half the supply);
- at the preset vint the transistor ring ran 0.787% (typical) and 1.326% (slow) faster than the model's ring
  curve, so the loop was still pulling that offset in at the step (lock_err_ps 382.3 and 730.4). The offset had
  two causes. The band capacitors' bottom plates floated: a band off from the supply ramp, as in the loop run,
  had them carried up to 2.19 V (its lv switches then above their 1.2 V), a band reached by switching, as in the
  ring bench, kept them at 0 V, and the ring ran 0.57 to 1.07% apart between the two; each plate now has a
  100 kOhm rhigh to vss (`docs/failures/ring-floating-plates.md`). And the ring bench read its points 8 and
  15 ns after steps of vint, inside the replica loop's overshoot (K_prop 10 to 13% low, the bands' tops about
  1% high); its settles are now 16 and 35 ns (`docs/failures/ring-bench-step-settle.md`). What is left between
  the model's ring and the transistors' is taken out by a probe run of the deck to its preset check, which trims
  vint before the real run (`sim/loop_run.py`, trim_vint).

Development runs of commit 74744b1 (`make loop`'s command in a copy, 2026-12-20, transistor schematic and model,
beside CI; the ring with its resistors, the ring bench still with its former settles): the probe put the ring's
offset within 0.003% of the model's plan and the start error at 292 (typical) and 312 (slow) ps, and the loop
settled:

| figure | typical | slow | row |
|---|---|---|---|
| start_err_ps | 292.3 | 312.4 | lock_start, >= 250 |
| lock_err_ps (its drift over the window) | 4.549 (+0.35) | 8.803 (-0.76) | lock_typ, lock_corners, <= 20 |
| lock_flag_edge (lock window: edges 77 to 86) | 83.0 | 92.0 (after the window) | the logic's flag (no row) |
| lor_periods | 3.053 | 3.043 | lor_flag, <= 4 |
| min_pulse_pct | 49.10 | 48.80 | min_pulse, >= 45 |
| power_mw (outputs on over the step window) | 68.15 (100%) | 58.02 (73.6%) | power, <= 120 at typical |
| agree_pct | 16.47 | 9.278 | model_agreement, <= 20 |
| transistor run | 149 minutes | 126 minutes | |

At slow the logic's lock flag rose at edge 92, six edges after the lock window, though the error had settled: its
64-cycle count began at edge 28, where the accumulator's phase last left its window while the start error was
pulled in (`signoff/pending`, loop-lock-flag). The outputs came on with the flag, so the spur had 2 of the 4
lock-window periods it needs at typical and none at slow. The fast corner's run had not ended when this was
written. These runs are not the sign-off run: the loop bench stays out of it while it takes over two hours a
corner (`signoff/pending`, loop-run-time).
The plot is the typical corner's development run of 74744b1 (drawn by `sim/model_bench.py` through
`benches/loop_post.py`): the phase error at the PFD from the transistors and from the model on the same
timeline, vint and vprop - vcm; the 50 ps step comes near 0.95 us and the reference stops near 1.15 us.

![loop bench, development run at typical](img/loop_lock.png)

The former deck (the codes held by the bench and the preset aimed at the lock window, the first revision's
blocks) locked at typical (15.43 ps) and fast (17.57 ps) and not at slow (27.7 ps) in the whole runs of a8a854e
and 3843c37 (2026-12-19); the design review found that its lock was a transient crossing the window, not lock
(`docs/failures/loop-typ-preset-drift.md`).

The ring bench (`benches/ring.sp`) draws the tuning curves (typical corner, the whole run of f831946, transistor schematic):

