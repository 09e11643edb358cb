# The loop model

The loop model is an ngspice deck of the whole loop in which each block is what its behaviour needs and no
more: a Verilog-A oscillator, pumps, filter and ladder; XSPICE digital PFD, divider and samplers; and the logic,
`opphase_ctrl`, itself, through d_cosim. Its numbers are not design values: every block's parameters come from
the block's own bench, run in the same command at the same corner. It serves the rows that the transistor loop
can't reach in its hour (the opphase specification, binding rows: cold start to lock, bandwidth and peaking
after the trim; the trim's tap offsets; the holdover stretch row) and the logic's self-checking bench.

## Structure

| block | in the model | parameters, from |
|---|---|---|
| ring, v2i_int, v2i_prop | `model/va/ring_osc.va`: a phase integrator, phi = fnom t + ph0 + idt(f - fnom), f = F_b(vint + rprop (vprop - vcm)) x en; outputs d_k = 0.6 + 0.6 tanh(s sin(2 pi (phi - k/10))), sampler k's pk - p(k+5) | F_b for each band b: the ring bench's tuning table (below); rprop = K_prop / K_int at the bench's proportional point |
| cp_int, cp_prop, lf | `model/va/pumps_lf.va`: cp_int's up and dn currents as parabolas in vint through 0.3, 0.6, 0.9 V, and the current it adds while up and dn are both on (the overlap current, a parabola through the same points); cp_prop's at pc = 0 plus each bit's weight, up and dn; hold: both off, cp_int's hold leakage in their place; C_int on vint, rp parallel cp from vprop to vcm; compliance (below) | pump bench (`ii_0pN_up_ua`, `ii_0pN_dn_ua`, `ip_pcN_up_ua`, `ip_pcN_dn_ua`, `hold_leak_mv_us`; the overlap current from `offset_0pN_ps`, below); the loop filter's own deck (`sim/lf.sp`, ac at 1 MHz) |
| bias (ladder, vcm) | `model/va/ladder.va`: while force is high, tap k's voltage drives vint through R_th; off, the switch's leakage; vcm behind 2 kOhm and 10 pF | bias bench (`tapK_v`, `vcm_v`; R_th = settle_step_us / (ln 30 C_int), the 30 mV step settling to 1 mV; `leak_mv_20us`); vcm's 2 kOhm and 10 pF are design values (below) |
| pfd | XSPICE: two d_dff set by ref and fb, reset by their AND through a buffer | pfd bench's `reset_delay_ps` (the up-and-dn overlap at zero error) and `ref_up_ps`, `fb_dn_ps` (the clock delay, below) |
| cml_div2, cml_div2, cml2cmos, div5 | XSPICE: d_fdiv / 2, / 2, a buffer, d_fdiv / 5 | each stage's delay and div5's duty from the chain's own deck (`sim/divchain.sp`: a CML stand-in at 2.0 GHz through the real blocks into the pfd's fb input) |
| ref2cml, mpd_sampler x 10 | XSPICE d_dff on the reference's rising edge, data from an adc_bridge on d_k | the samplers' clock-to-q, 0.7 ns, a design value (below) |
| opphase_ctrl | d_cosim (Icarus, `simulation="ivlng"`) of `model/ctrl_wrap.sv`: the logic with a register host, one 13-bit input and one 32-bit output vector; its outputs through dac_bridges | the logic's own defaults |
| reference | an XSPICE d_source of exact edge times (100 MHz; tones, an offset step or a stop as a run needs) | the run |

**A parameter set that knows less: the loop bench's pre-stage.** The loop bench plans its pieces from the short
measurements of `sim/loop_prestage.py`, not from the block benches above: the ring in the one band the logic's
calibration chooses (its search point and the taps about 2.0 GHz, `benches/loop_ring.sp`), both pumps and the pfd at
the calibration's vint and pc driven as the top drives them (`benches/loop_pump.sp`: refbuf's and div5's edges, where
the pump and pfd benches use 60 ps sources), vcm and the force switch's leakage. Its set (`model/params.py`:
one_band_ring, one_point_pumps, leak_only_ladder) gives the measured band's curve and no other (`known_band`),
cp_prop's currents at the measured pc (`known_pc`), cp_int's currents and its overlap current from the static error
the deck measured (constant over vint: the model's runs stay within millivolts of it), and neither the ladder's
taps (`ladder_known` 0) nor the hold leakage (`hold_known` 0). The modules refuse what the set does not know: a
band, a pc, force or hold seen at its level from 1 ns on prints "refused", on which a model run fails
(`model/loopmodel.py`, check_log); every set from the block benches knows all of it (the run deck's defaults).

**The pfd and cp_int's static offset.** The model's pfd and integral pump settle where the pump bench's real pfd
and cp_int put no net charge on vint: the pump bench's `offset_0p3_ps`, `offset_0p6_ps` and `offset_0p9_ps` (fb
late positive, at vint 0.3, 0.6 and 0.9 V). Its up and dn currents alone, over the pfd's overlap, do not give that
offset: the bench's holds the pumps' switching charge and the pfd's own skew besides, and at typical they differ
by up to 11.6 ps (at 0.9 V; failure note "The model's static phase error was not its benches'"). So cp_int adds,
while up and dn are both on, the current that makes the model's charge per comparison zero at the bench's offset,
worked out over the model's own edges (20 ps, linear: `model/params.py`, overlap_current): iov at each of the
three points, a parabola in vint between them as the currents are. The proportional pump needs none: its net
charge moves vprop's mean, which the integral path takes up, and no phase. The model bench prints the static error
that results (`static_err_ps`, below).

**The pfd's clock delay.** The flip-flops' clock delay makes the model's ref-to-up and fb-to-dn delay the mean of
the pfd bench's two (`ref_up_ps`, `fb_dn_ps`, in phase, pin to output at half the supply), less the 11 ps that the
model adds after the clock (the flip-flop's 1 ps and half of its bridge's 20 ps edge): 126.6 ps at typical
(137.64 and 137.61 ps, pfd bench below). It was a fixed 20 ps before. Their difference is in the static offset
above (the pump bench's pfd has it), so the model keeps one delay for both.

**Design values, each with its reason** (no bench measures them; each is in the code's comment too):
- Pump compliance (`model/va/pumps_lf.va`): each pump's current falls to 0 about vomin = 0.25 V and vomax = 0.95 V
  over vsat = 0.01 V. The pump bench measures cp_int at vint 0.3 to 0.9 V and cp_prop at vcm +- 0.2 V (the pumps'
  stated ranges) and nothing beyond, so the fall is put 0.05 V outside vint's range (0.15 V outside vprop's), where
  at 0.3 and 0.9 V the current is within 5e-5 of the bench's (vsat was 0.02 V, 0.7% low at the range's ends). It
  acts only on a node outside its measured range: vint at the cold start's start from 0 V, before the logic forces
  a tap, or a node run to a rail.
- vcm's 2 kOhm and 10 pF (`model/loop_model.sp`, the ladder's rcm and ccm): the bias block's divider (two 4.0 kOhm
  rppd) and its cap_cmim, as its header gives them. The ring reads vprop - vcm, which cp_prop's current sets across
  rp parallel cp alone, and the ladder forces vint against its taps: vcm's own impedance moves vprop and vcm together
  and enters no figure but the compliance of vprop, which stays 0.15 V or more inside it.
- The samplers' clock-to-q, 0.7 ns (`sim/model_bench.py`, MPD_Q): the sampler bench's `q_delay_ns` at typical (0.69
  ns; 0.93 slow, 0.51 fast; signoff sim, 2026-12-20, schematic). The logic takes q on both edges of fb: locked, fb's
  rising edge comes within picoseconds of the reference's and its falling one 5 ns later, so any clock-to-q from a
  few ps to some 4.5 ns gives the logic the same samples; unlocked, it moves the edge at which a new code is first
  taken by at most one, alike at a reading's start and end. With 0.51 and 0.93 ns in its place (the typical set
  below, `--params`, 2026-12-21, model) the cold start kept its lock time (8.95 and 8.94 us against 8.95), band,
  pc and taps, and its static error stayed within the 0.6 ps that its 50 ps steps give (2.397 and 2.062 ps); the
  detection time moved between 20.5 and 30.5 ns as it does with any sub-picosecond change of the run (below).
  The sampler with degenerated latches (its header; signoff sim of the sampler bench, 2026-12-21, schematic) reads
  0.79 ns at typical, 1.09 slow and 0.59 fast, inside the few ps to 4.5 ns above: the model keeps 0.7 ns.

The tuning curves: the ring bench measures each band at vint 0.30 and 0.90 V and the band of 2.0 GHz also at
v2g - 0.05, v2g and v2g + 0.05 V about its crossing (v2g: ring_table.txt holds the two outer points, ring_prop.txt
their mean, and the deck prints ring_2g_bend_mhz, the point at v2g less that mean). The band of 2.0 GHz is the
parabola through those three points, so that where the loop and the bandwidth trim read it (the ladder's taps
about 2.0 GHz) its slope is the ring's; every other band takes the shape of the least-squares parabola through
the band of 2.0 GHz's four table points, scaled to pass through the band's own two (`model/params.py`; a
least-squares parabola in the band of 2.0 GHz reads the trim's tap pair 3 to 17% low: failure note "The model's
ring curve misreads the gain at the trim's taps"). Through the three points the model's trim reads 149.95 / 121.86 / 175.2 tenths at typical / slow / fast against the transistor ring's
149.47 / 122.52 / 179.75 at the bias block's taps (+0.3 / -0.5 / -2.5%; the model bench's cold start and the loop
bench's pre-stage, signoff sim at each corner, 2026-12-23, schematic), and both take pc 11 / 15 / 9. What is left
is the two decks' difference: the ring bench's load cells against the blocks whole, and their settles (at fast
the ring bench's secant over v2g -+ 0.05 V, 0.58 to 0.68 V, is 859 MHz/V where the transistor taps at 0.65 and
0.68 V read 880). Outside 0.30 to 0.90 V (of vint + rprop (vprop - vcm)) the model's ring holds the curve's end
values: the model knows the ring only over the range that the ring bench measured. The band of 2.0 GHz's
parabola through its three points passes 36 to 59 MHz under its own 0.30 V point (typical, fast, slow: 35.5,
42.3, 59.2) and within 20 MHz of its 0.90 V point, where the loop does not run.

Every XSPICE delay is given (their default is 1 ns); the analog time step is at most 50 ps, and a PWL source
puts a time point at each reference edge, with the samplers clocked 2 ps after it, so that they read the ring
where it is at the edge (docs/failures/model-sampler-timing.md). The Verilog-A is compiled by openvaf into each run's folder; nothing
compiled is committed. `.option method=trap`.

Traps met on the way, each in a note: d_cosim with Icarus hangs with more than 32 output bits and lists a
vector's bits from the highest down (model-dcosim-vector.md); an adc_bridge takes a high input at t = 0 as a
rising edge (the tone run's start accounts for it); OpenVAF's idt ignored its initial condition here, so the
ring's start phase is added outside the integral.

## The bench `model` (command, `sim/model_bench.py`)

1. The block benches, on three cores at once (the ring bench, the longest, on one): `benches/ring.sp`, `benches/pump.sp`, `benches/pfd.sp`,
   `benches/bias.sp`, `sim/lf.sp`, `sim/divchain.sp`, each with the corner's header and cells. Every parameter
   the model then uses is printed as `param_NAME = value`.
2. Cold start with the logic: reset released at 0.1 us, vint from 0 V. The reference stops after its falling
   edge at 16.005 us, and the run goes on to 20.3 us after that.
   - `lock_time_us`: reset release to the lock that stays: the lock flag's last rise before the reference's
     last edge, from which it stays high to that edge (model/figures.py lock_time; the logic's lock flag no
     longer chatters: docs/logic.md).
   - `tap_err_pct`: of the stretches in which the logic forced a tap with hold high, in the band the search
     chose, the adjacent pair whose readings (the model ring's mean frequency over the last 20 ns of each)
     bracket 2.0 GHz; the larger offset of the two from 2.0 GHz. These are the ring bench's curves at the bias
     bench's tap voltages, as the model's ring runs them.
   - `holdover_pct`: the largest offset of the ring's 100 ns mean frequency from its locked value (the mean
     over the 1 us before the reference's last edge), from 200 ns after the logic sets hold to 20 us after the
     last edge (docs/failures/model-holdover-window.md). `hold_after_ns` is the logic's detection time.
   - `coldstart_cpu_s`: the simulator's CPU seconds to the lock flag (read from its progress reports).
   - `static_err_ps`: the pfd's static phase error while locked (fb late positive): up's mean width less dn's, from
     their means (the simulator's own time points) over the 100 reference periods before the last rising edge.
3. Closed loop: a run with the stand-in controller (the deck's own sources) at the band and pc that the logic
   chose, from the cold start's locked state (vint, vprop, and the ring's phase at the reference edges, which sets
   the ring's start phase and the reference's first edge so that the run starts locked). The reference's phase
   carries eleven tones at once: 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0 and 5.0 MHz, all multiples of
   0.25 MHz, each 160 ps but the lowest. The lowest lies below the response's peak (0.38 to 0.39 MHz in the
   typical runs below), so that the peak is measured between points, not extrapolated below the lowest; it is 640
   ps, because the loop tracks it (the pfd sees some 90 ps of it) and the model's own disturbance of a few ps
   weighs most there. After 3 us the ring's phase over N is read 1 ns before each nominal reference edge for 8 us
   (two periods of the lowest tone); a least-squares fit of a sine and cosine at each tone (with a line) gives
   each tone's phasor, and its ratio to the reference's is H at that tone (`tone_NNNkhz_db`). The dual-path loop
   form G(s) = e^(-sD) (k_i/s + k_p/(1 + s tau))/s, H = G/(1 + G), fitted to the eleven complex points (scipy),
   gives `bw_mhz` (-3 dB), `peaking_db` and `peak_mhz`; `fit_misfit_pct` is its largest miss of a point, and over
   5% the measurement is refused, as it is when the fitted peak lies at or below the lowest tone
   (`model/closedloop.py`). Linearity: a second run with every tone at twice its amplitude must give |H| at 0.25
   MHz within 0.1 dB of the first (`lin_diff_db`; the second run's `lin_tone_250khz_db`, `lin_bw_mhz`,
   `lin_peaking_db` are printed with it), or bandwidth and peaking are refused.

The command exits non-zero when a simulation fails or a figure can't be taken. Its time is the ring bench's
(17 to 32 minutes a corner at its 10 ps step) or the pump bench's (about 1.8 minutes of CPU a corner since its
timeline was shortened, 2026-12-21, in a commit not in the project yet; 4.4 to 6.2 before) and then the others', and
about 4 to 6 minutes of the model: 34 minutes at typical, 33 at slow and 39 at fast on a machine running 8 to 14
runs on 8 cores (2026-12-20).

## The bench `logic` (command, `sim/logic_bench.py`, no corners)

Seven cases, up to three at once (LOGIC_BENCH_WORKERS), each a run of the model with the logic from the fixed
parameter file `sim/logic_params.inc` (a typical-corner set, its source stated in it): `cold`, `lor`, `off5`,
`calfail`, `reset`, `capture` and `capoff` (a capture of a ring off 2.0 GHz, where consecutive words differ),
each checked against what the logic must do (the script's header lists every check).
`cases` counts the cases that ran to their end, `failures` every failed check and every case that did not run.

## Results

Model figures, from the runs named (schematic blocks' benches as parameters; the model itself is no circuit).

**Three corners, the trim at the transistors' pc** (the whole run of d5f5f7f, `.ci/run` in a clean clone with an
empty HOME, 8 cores, 2026-12-23: the model bench at each corner, every parameter from its block runs, the band of
2.0 GHz through the ring bench's three points about its crossing, TRIM_NUM's reset value 2300; signoff sim of the
model bench at each corner the same day printed the same figures). The loop bench's pre-stage takes the same band
and pc at each corner on the transistor ring at the bias block's taps (docs/loop-bench.md), so these figures hold
at the pc that the chip's trim takes:

| figure | typ | slow | fast |
|---|---|---|---|
| band, pc chosen | 4, 11 | 2, 15 | 6, 9 |
| trim taps (their readings, GHz), the pair's gain | 12, 13 (1.98797, 2.01140), 149.95 tenths | 13, 14 (1.98339, 2.00243), 121.86 | 8, 9 (1.99317, 2.02055), 175.2 |
| lock_time_us | 10.97 | 12.48 | 9.06 |
| tap_err_pct | 0.6017 | 0.8304 | 1.027 |
| bw_mhz | 1.966 | 2.347 | 1.859 |
| peaking_db (peak_mhz) | 0.8072 (0.373) | 0.4909 (0.308) | 1.201 (0.470) |
| fit_misfit_pct, lin_diff_db | 1.46, 0.052 | 0.983, 0.019 | 1.75, 0.010 |
| holdover_pct (stretch), hold_after_ns | 0.2317, 30.5 | 0.1646, 30.5 | 0.1576, 20.5 |
| static_err_ps | 3.905 | 3.54 | -0.377 |
| coldstart_cpu_s | 24.21 | 30.79 | 17.22 |

Every row the bench prints is met at every corner.

**Static error and peaking, typical corner** (`SIGNOFF_VDD=1.2 python3 sim/model_bench.py --params FILE`,
2026-12-21, model: the code of commit 466a149, and the former code of commit 1c85982 with its tones). The
parameter files were made by `model/params.py` from the typical block runs of one model bench run (`signoff sim
signoff/opphase.toml model --corner typ` of commit dfa7aad, whose blocks and benches are 1c85982's: ring, pump,
bias, filter and divider chain) and the pfd bench (`signoff sim signoff/opphase.toml pfd --corner typ` of commit
169f0f7, for ref_up_ps 137.64 and fb_dn_ps 137.61 ps; reset_delay_ps 216.52 as in the model bench's run); the
former parameters are the same with no overlap current and the 20 ps clock delay. The pump bench's offsets
there: -0.340, +1.878 and +8.718 ps at vint 0.3, 0.6 and 0.9 V, which give the overlap currents 383.7, 63.6 and
-998.8 nA. The loop's timeline: the bench loop's model run alone (`sim/loop_run.py`, model_run: from 300 ps of
start error at the linear model's slow-rule offset, no step, 300 edges, 5 ps steps), with up's and dn's means
taken over its last 100 periods as in the cold start. The transistors settle near -9 ps (the whole run of
f831946, schematic).

| figure | former code and parameters | this code, former pfd and pump parameters | this code and parameters |
|---|---|---|---|
| static_err_ps (cold start, 50 ps steps) | not printed | 1.865 (2.256 less 0.39 of drift) | 2.397 (1.787 plus 0.61) |
| the pfd's static error on the loop's timeline, ps | | 2.19 | 2.32 |
| that timeline's own reading (its last 100 errors, as `settled_err_ps`), ps | | 11.70 | 11.72 |
| lock_time_us (band 4, pc 10, locked vint 0.631 V) | 8.99 | 8.95 | 8.95 |
| hold_after_ns, holdover_pct | 30.5, 0.2245 | 30.5, 0.2263 | 20.5, 0.1111 |
| bw_mhz | 1.87 | 1.865 | 1.865 |
| peaking_db (peak_mhz) | 0.881 (tones from 0.5 MHz) | 0.8885 (0.380) | 0.8925 (0.381) |
| fit_misfit_pct | 1.87 | 1.12 | 1.45 |
| tone_250khz_db at 640 and 1280 ps (lin_diff_db) | | 0.7628, 0.7814 (0.0186) | 0.7515, 0.7812 (0.0297) |
| lin_bw_mhz, lin_peaking_db (every tone twice) | | 1.878, 0.8727 | 1.880, 0.8688 |

The whole model bench at typical with this model (`MODEL_BENCH_WORKERS=1 signoff sim signoff/opphase.toml model
--corner typ`, commit 749947b, 2026-12-21, one core: 42.1 minutes of wall time, 2,462 s of CPU, of which the block
benches 2,378 s: ring 1,488, pump 450, pfd 207, divider chain 173, bias 60) wrote the same parameter file as the
one above and printed the same cold-start figures; its tones were the former amplitude at 0.25 MHz (160 ps, as
every tone): peaking_db 0.9156, bw_mhz 1.873, lin_diff_db 0.0023, every model row met. Runs of the same set at
160 ps from three locked states (the samplers' clock-to-q at 0.51, 0.70 and 0.93 ns) read |H| at 0.25 MHz 0.727
to 0.827 dB and refused one of them (0.109 dB between the two amplitudes); the lowest tone is 640 ps since.

At the typical lock (vint 0.631 V, in both runs) the pump bench's offset, 2.37 ps (the parabola through its
three), and the former model's, 2.46 ps (its currents over the overlap, worked in closed form; 2.59 ps for this
model's, whose overlap current is a parabola of its own), lie close, so the static error moves little here: the
runs read it within 0.6 ps of those closed forms at 50 ps steps and within 0.3 ps at 5 ps. At vint 0.3 and 0.9 V
the former model was 4.0 and 11.6 ps off the bench. Where it matters: the same typical sets on the loop's timeline
in band 5 (pc 10), which locks at vint 0.860 V, put the pfd's static error at -1.68 ps with the former parameters
and +7.16 ps with these, against the pump bench's +7.54 ps there (the timeline's own readings 9.77 and 17.55 ps).
The timeline reads 10 ps more than the pfd settles at (failure note "The model's static phase error was not its
benches'"). The model's fitted peak lies at 0.38 to 0.39 MHz, below the former lowest tone (0.5 MHz): the former
figures extrapolated it. The detection time (20.5 or 30.5 ns), and the holdover figure with it, changed between
runs whose locked phase differs by under a picosecond: the logic samples the reference's count on fb's rising edge
too, which lies within the model's 50 ps time step of the reference's, so which of the two comes first at the last
edges is the time step's (on the open list). The compliance's narrower fall moved the lock time by 0.04 us.

**The second revision's blocks, three corners** (`signoff sim signoff/opphase.toml model --corner C` at each
corner, 2026-12-20, on the blocks and benches of commit 0ff4e81: the bandgap-referred bias block, the final
V-to-Is, the ring bench at its 10 ps step; every parameter from the bench's own block runs, the bias bench's
tap voltages included; the whole run of the same commit, `.ci/run` in a clean clone, 2026-12-20, printed the same
figures to the last digit but the CPU seconds, which a loaded machine moves: 38.14, 53.46 and 37.02):

| figure | typ | slow | fast |
|---|---|---|---|
| lock_time_us | 8.07 | 11.19 | 6.919 |
| band, pc chosen | 4, 10 | 2, 15 | 7, 8 |
| trim taps (their readings, GHz) | 6, 7 (1.98781, 2.00903) | 7, 8 (1.98722, 2.00363) | 9, 10 (1.98058, 2.00680) |
| tap_err_pct | 0.6094 | 0.639 | 0.971 |
| bw_mhz | 1.778 | 2.467 | 1.658 |
| peaking_db | 0.9668 | 0.4002 | 1.431 |
| fit_misfit_pct | 4.4 | 2.84 | 3.61 |
| holdover_pct (stretch) | 0.1081 | 0.1457 | 0.1488 |
| hold_after_ns | 20.5 | 30.5 | 20.5 |
| coldstart_cpu_s | 45.69 | 66.29 | 30.15 |

Every row the bench prints is met at every corner. Three figures lie near their limits: the slow corner's
bandwidth (2.467 MHz against 2.5) with pc at its top code, 15, the fast corner's peaking (1.431 dB against 1.5),
and the typical corner's fit misfit (4.4%, where the measurement refuses over 5%). The cold start takes 30 to 66
s of CPU to the lock flag, inside the 2 minutes of one core that the model is to take.


**Development parameter set** (`sim/logic_params.inc`: the ring and pump benches at typ before their second
revision, the design tap voltages; 2026-12-19), `python3 sim/model_bench.py --params ...`:
lock_time_us 8.459 (band 4, pc 6), tap_err_pct 1.387 (taps 5 and 6: 1.97226 and 2.00234 GHz), holdover_pct 0.3296
(hold 30.5 ns after the last edge), bw_mhz 2.166, peaking_db 1.071 (fit misfit 2.2%), coldstart_cpu_s 47.0 (a
loaded machine; 38.7 s in another run). The design equations (`model/loop_design.py`, response) give 2.143 MHz
and 1.01 dB for the same gains and currents (K_int 1.014 GHz/V at vint 0.552 V, K_prop 0.358 GHz/V, I_int 21.3 uA,
I_prop 43.4 uA at pc 6): the measured loop is within 1.1% and 0.06 dB of them.

**Typical corner, development** (the bench's block runs at typ, 2026-12-19, the v2i blocks' final revision, the
ring before its second, the design tap voltages in place of the bias bench's): lock_time_us 9.75 (band 4, pc 9),
tap_err_pct 1.135 (taps 4 and 5: 1.97729 and 2.00144 GHz), holdover_pct 0.2678 (hold 30.5 ns after the last
edge), bw_mhz 2.061, peaking_db 0.9104 (misfit 2.67%), coldstart_cpu_s 41.1.

**Slow corner, development** (the bench's block runs at slow, 2026-12-19, with the v2i blocks' final revision and
the ring before its second, and the design tap voltages at 1.14 V in place of the bias bench's, which printed
none): lock_time_us 11.33 (band 3, pc 10), tap_err_pct 0.9025 (taps 11 and 12: 1.99530 and 2.01805 GHz),
holdover_pct 0.1042 (hold 20.5 ns after the last edge), bw_mhz 2.016, peaking_db 0.8053 (misfit 3.4%),
coldstart_cpu_s 55.2; block benches 830 s (ring), 285 s (pump), 158 s (pfd), 154 s (divider chain) on a loaded
machine. The same run at the fast corner stopped in the ring bench: its band-6 points near 2.0 GHz (vint 0.48
to 0.58 V) had no whole periods to time (ring_failed_points = 3), and the command exited non-zero.

**The circuit fault** (`tests/faults/cp_prop_pc3_weight.patch`: cp_prop's pc3 group counted in 1 uA units, twice
its weight). The trim chose pc 9 at typ and pc 10 at slow above: pc3 is the bit both use, so its weight moves
the trimmed bandwidth at both (a first form doubled pc2's group: at the earlier typical set, which chose pc 6,
the bandwidth rose from 2.166 to 2.708 MHz, but the sets above do not use pc2). In a patched copy with the typical
ring tables above and the design taps (2026-12-19) the pump bench measured pc3's weight as 56.6 uA (up; about 30.5
unpatched), the trim chose pc 9 as before, and the model's bandwidth was 3.195 MHz (2.061 unpatched), outside the
row's 1.5 to 2.5 MHz. With the second revision's blocks the trims chose pc 10, 15 and 8 (typ, slow, fast), each with pc3 set. The row is now met by the bench itself at every corner (above). The fault's [[fault]] entry (`cp_prop_pc3_weight`) first aimed at this row; it now aims at `spec:pump_trim`, the pump bench's own row on each trim bit's weight (its copy runs the pump bench alone at the three corners, and nothing is taken from the main run: block runs are no longer kept between runs), and the record above of what it did to the bandwidth stays as the reason the row would move.

**Logic bench** (`signoff sim signoff/opphase.toml logic`, 2026-12-19): cases 6, failures 0, reset_unknown 0; lock
8.41 us after reset release (cold), lor 3.10 reference periods after the last edge with hold in the same
nanosecond and the frequency held within 0.330% (lor), preset band 3 losing lock 0.10 us after the reference
moved 5% down and staying at 1.9803 GHz against 1.9000 (off5), cal_fail at 9.99 us with no lock and no output
(calfail), lock again 8.46 us after a mid-run reset (reset), 128 capture words matching the accumulator's course
to 0 tenths over a 7-tenth course (capture). About 13 minutes with two cases at a time. The case off5 needs a
band whose 2.0 GHz point lies within 5% of its range's end; in the typical set with the v2i blocks' final
revision (above) no band's does (each covers 2.0 GHz x (1 +- 5%)), so the bench's fixed file stays the earlier set,
in which band 3 holds 2.0 GHz at 0.318 V and reaches no lower than 1.980 GHz (at 0.30 V).

**Logic bench with the overlap current and the tones' changes** (`LOGIC_BENCH_WORKERS=1 SIGNOFF_VDD=1.2 python3
sim/logic_bench.py`, commit 7391b8e, 2026-12-21, model; its fixed file with no overlap current and the 20 ps
clock delay, as stated there): cases 6, failures 0, reset_unknown 0; lock 8.460 us after reset release (cold),
lor 2.10 reference periods after the last edge, the frequency held within 0.161%; 309 s of wall time on one core.

**The fault in the logic** (`tests/faults/logic_unwrap_sign.patch`, the unwrap's sign, the logic's fault until
2026-12-22): the cold case in a patched copy never locked and ended at 2.003335 GHz with the loop open (4
failures), so spec:logic_bench fails. Since 2026-12-22 the logic's fault is the capture's word a cycle old
(`tests/faults/logic_capture_old_word.patch`), which only the capoff case finds ("The logic: opphase_ctrl",
Checks).
