* jitter_ring: the ring's impulse sensitivity (charge kicks into p1) and its gains at its 2.0 GHz operating point
*
* What it measures, in one transient:
*   - the ring at 2.0 GHz: a secant search of vint in a fixed band (band, default 4: 2.0 GHz lies in band 4 at
*     typical) to within 0.05% of 2.0 GHz; f_op_hz, v2g_v and ictl_a (the meter's mean) there;
*   - the gains at that point: kint_hz_per_v (two points vint -+ 15 mV about v2g, 30 mV apart), kictl_hz_per_a
*     (the same two points' frequency difference over their ictl difference, ictl from the meter Vmctl),
*     kprop_hz_per_v (vprop - vcm at +50 mV), ksw_hz_per_v (the ring's vrefsw moved +10 mV by the series source
*     Vsw: vrefsw up is a smaller swing and a faster ring), the last two against the nominal point measured
*     after them (f_nominal_hz);
*   - the impulse sensitivity of p1: nkick charge kicks of qkick into p1, one every kgap periods, kick k at phase
*     (k + 0.5)/nkick of the period, then nlin kicks of twice the charge (the linearity check; none by default)
*     at phases linph0 + j/nlin; then the ISFs of stage 1's other entries, each its kicks at phases (j + 0.5)/its
*     number: nkt kicks of qkick into the tail node t1 (Gkt), nkc of qkick from XQa1's collector p6 to its emitter
*     t1 (Gkc), nkb voltage pulses of area phikick in series with XQa1's base (Vkb: 4 ps of phikick/4 ps, 5 mV
*     at 2e-14 V s); each of the last two groups then nkcw (nkbw) more in each of two windows, kwin cycles either
*     side of p0 - p5's falling zero crossing (XQa1's input at balance; its phase from p1's rising crossing is
*     printed as kick_window_phase) and of the rising one half a cycle later, where those entries' ISFs are
*     narrow peaks (about 0.05 of a cycle wide). The deck writes kicks.txt (a header line,
*     then each kick's pulse start, s, its amount, C or V s, and its entry: 0 p1, 1 t1, 2 ce, 3 vb) and wave.txt
*     (columns time, p1, p6, p0, p5: those phases' voltages, and ic_a1, XQa1's collector current through the 0 V
*     meter Vmc, over the kick section from the last nominal window's start); model/isf.py turns them into the
*     ISFs and the collector current's modulation over the cycle (its docstring has the equations).
*   - with gains=0 the deck goes from the search's last window to the kicks (the jitter bench's second run, which
*     kicks the pair's entries beside the first): its gains print as 0 and gains_measured = 0.
* The circuit is the ring bench's (benches/ring.sp, its loads section says what each phase drives and why): bias,
*   v2i_int and v2i_prop into ictl through a 0 V meter (Vmctl), the ring, the ten output buffers' and the ten
*   samplers' input loads as their load cells (buf_load, an enabled cml_buf's input; sampler_load, mpd_sampler's
*   master latch, on ref2cml's held clock; each held to its cell's input load by its load bench), cml_div2 on
*   p0/p5 driving a second, div_dummy on the other four pairs. vint and vprop - vcm are bench sources, as there; a
*   0 V source (Vsw) sits in series between the bias block's vrefsw output and the ring's vrefsw pin.
* Start: a 1 ns ramp of both supplies from 0 V with no operating point, a 20 uA 100 ps pulse into p0 at 1.5 ns
*   (the ring bench's start); the band bits rise with the supplies to their levels from the parameter band and
*   stay there.
* Windows (one transient, stopped at each window's end: stop, alter, resume). A window is the whole periods of
*   p0 - p5 (rising zero crossings) within 9 periods of 1.9 GHz after its settle; its ictl is the meter's mean
*   over them.
*   a. window 0 settles 60 ns from the ramp (the ring bench's first window: the bias block's tail and vbcs
*      settle in 22 to 57 ns), at vint0;
*   b. the search: each window not within 0.05% of 2.0 GHz takes a secant step of vint (the slope of its last
*      two windows, at first 0.79 GHz/V, the ring bench's K_int at 2.0 GHz at typical; kept within 0.2 to 3
*      GHz/V and vint within 0.30 to 0.90 V) and the next window settles 16 ns after it (the replica loop is
*      within 0.01% 12 to 16 ns after a 0.05 V step of vint: the ring bench's settles); at most 5 windows, or
*      the deck ends with search_reached = 0 and exit 1. The point: v2g_v, the last window's vint;
*   c. the gains, each window 16 ns after its step: vint v2g - 15 mV, v2g + 15 mV; then vint v2g with vprop -
*      vcm +50 mV (16 ns: the ring bench read K_prop 13% low 8 ns after its vprop step); then vprop back and the
*      ring's vrefsw +10 mV; then everything nominal (f_nominal_hz; op_drift_hz is it less f_op_hz, the ring's
*      drift over the gains' 100 ns);
*   d. the kicks: the largest step goes to 2.5 ps (below) 0.5 ns before a last nominal window of 6 periods of
*      1.9 GHz (f_kick_hz), whose p1 crossings (at p1's mid level, the mean of its highest and lowest there) give
*      the period and the phase for the kicks' placement; the kick section starts at least 2.2 ns after that
*      window's end (the kick source reads its corners within 2 ns, below); kick k at cycle c_k + its phase,
*      c_(k+1) = c_k + kgap (one more when the next phase is the smaller). The ring ends kgap periods after the
*      last kick's start.
* Time step. method=trap. Parts a to c at a largest step of 10 ps (50 a period, the ring bench's and the loop
*   bench's step; "Known traps", its ngspice section: 50 steps a cycle for frequency, 200 for jitter); the last
*   nominal window and the kick section at 2.5 ps (200 a period). ngspice's tran takes one TMAX for the whole run
*   and no command changes it while the run is stopped, so the deck runs tran at 10 ps and bounds the step with a
*   bench element: step_bound (benches/step_bound.va, compiled into the run folder by openvaf at the start), a 1 mS
*   conductance on a node of its own, driven by the source Vbs, nothing of the IP; while Vbs is 1 V it asks for a
*   step of at most 2.5 ps ($bound_step), a truncation-error bound: the steps are a uniform 2.5 ps, trap's order is
*   kept. The other route, a source on a resistor with PWL corners every 2.5 ps, makes each corner a breakpoint,
*   after which ngspice cuts the step to a tenth of the smaller of the step before and the gap to the next, at
*   order 1: 4.4 time points every 2.5 ps. On this circuit at typical from the same state at 60 to 85 ns
*   (2026-12-21, schematic, 4 to 5 runs on the machine's 8 cores): 10 ps 4.0 s of CPU a simulated ns (101 time
*   points a ns), step_bound at 2.5 ps 10.1 s/ns (400 points a ns), a TMAX of 2.5 ps for the whole run 10.9 to 11.6
*   s/ns, the PWL corners 47 s/ns (1,780 points a ns). The 2.5 ps step runs the ring 0.22% faster than 10 ps
*   (f_kick_hz against f_nominal_hz); the search and the gains are at 10 ps, as the loop bench runs the ring.
* Kicks. Each is a trapezoid current into p1 (single ended), 2 ps up, 2 ps flat, 2 ps down: its charge is the
*   current times 4 ps, symmetric about 3 ps after its start (model/isf.py's PULSE_CENTRE), short against the
*   stage delay of 50 ps. A VCCS (Gk, 1 mS) from a bench PWL (Vk on a 1 kOhm node of its own) gives the current;
*   its corners are breakpoints, so that trap integrates the piecewise-linear current exactly (the deck prints
*   the first kick's charge from the trapezoid sum of its time points, qkick_meas_c). ngspice reads an altered
*   PWL's corners only at its next breakpoint of the waveform it had (an altered PWL that does not repeat sets
*   none: a toy run), so Vk starts as a 2 ns PWL repeated (r=0), a breakpoint every 2 ns (0.8% more time points
*   at 10 ps), and reads the kicks' corners within 2 ns of the alter.
*   qkick = 0.72 fC: 2% of the phase's charge swing (about 100 fF with band 4's 49.1 fF and the loads, times the
*   0.36 V swing: 36 fC), in the 1 to 3% that keeps the shift linear (checked at 0.36 and 1.44 fC, below) and large
*   enough to time: at the ISF's peak it moves the crossings by 1.5 ps, against a fit's residual of 3 to 5 fs.
*   kgap = 4 periods: a kick's disturbance of the amplitude dies within 2 periods. In a run with kicks 6 periods
*   apart (the PWL route's steps, typical, 2026-12-21) the crossings one period after a kick lay 30 to 40 fs off
*   their line of the periods 2 to 5 (of a shift of 0.5 to 1 ps) and within about 10 fs of it from 2 periods on;
*   the rising and falling crossings of p1 and p6 stayed apart by up to 30 fs for 5 periods and more (a slow change
*   of the levels, its cause not traced), which their pairs cancel (the mean of a pair agreed within 5 fs
*   between the series). model/isf.py skips 2 periods after each kick's start and fits the 2 periods left on each
*   side with its eight crossing series (32 crossings a kick, one slope); skipping 1.5 periods moves the mean
*   square of h by 1.7% (the run below).
* Prints (name = number): each search window as it goes (search_window, search_vint_v, search_hz), search_reached,
*   f_op_hz, v2g_v, ictl_a, gains_measured, kint_hz_per_v, kictl_hz_per_a, kprop_hz_per_v, ksw_hz_per_v,
*   f_nominal_hz, f_kick_hz, qkick_t1_meas_c, qkick_ce_meas_c, phikick_vs, phikick_meas_vs (the first kick of each
*   entry as delivered, 0 for an entry with none), nkick_t1, nkick_ce, nkick_vb, qkick_c, qkick_meas_c, nkick,
*   nlin, kgap, op_drift_hz; the simulator's CPU time so far at each window's end.
* Figures (signoff sim of this deck at commit 5d6e30f, typical, 2026-12-21, schematic; 3 of its runs and 1 to 2
*   others on the machine's 8 cores): the search's 2 windows (0.6 V: 1.97649 GHz; 0.62976 V: 2.000373 GHz);
*   f_op_hz 2.000373e9 at v2g_v 0.62976, ictl_a 75.07e-6; kint_hz_per_v 800.8e6 (the ring bench: 790.6e6 at
*   0.6287 V), kictl_hz_per_a 2.476e13 (24.8 MHz/uA), kprop_hz_per_v 273.0e6 (the ring bench: 262.6e6),
*   ksw_hz_per_v 4.050e9 (+10 mV of vrefsw, 2.8% less swing, runs the ring 2.0% faster); f_nominal_hz 2.000267e9
*   (op_drift_hz -107e3 over the gains), f_kick_hz 2.004651e9 (+0.22% at 2.5 ps); qkick_meas_c 0.72e-15. The ISF
*   (model/isf.py, skip 2): h from +2.15e13 rad/C (phase 0.98, p1 rising) to -2.55e13 (0.48, p1 falling), each
*   fit's residual 3.2 to 5.3 fs rms; <h> 7.83e11 rad/C, <h^2> 1.382e26 (rad/C)^2 (rms 1.18e13: Gamma_rms 0.42
*   with a charge swing of 36 fC), <h_d> 0, <h_d^2> 5.456e26 (3.95 <h^2>: h is close to h(tau + 1/2) = -h(tau)).
*   Linearity: the same run with qkick 0.36e-15 and 1.44e-15 (copies of this deck, otherwise alike) read
*   <h^2> 1.393e26 and 1.383e26, <h_d^2> 5.505e26 and 5.456e26, <h> 7.32e11 and 7.71e11; each kick's h
*   against the nominal run's spline at its phase: 1.44 fC within 3% at 19 of the 24 kicks, 5 to 7% at the
*   others (phases 0.02, 0.11, 0.15, where h is small or steep, 0.51 on the falling crossing, 0.59); 0.36 fC
*   within 3% at 17, 5 to 9% at six more and 23% at 0.56, where h is 0.9e12 rad/C. Skipping
*   1.5 periods instead of 2 read <h^2> 1.406e26 (+1.7%). The spline's sampling: linear interpolation through the
*   same 24 points gives a mean square 3.4% lower, and either half of the points (12) gives 12% lower or higher.
* Run time (the run above): 1,559 s of the simulator's CPU for the transient (rusage), 26.4 minutes of CPU for the
*   whole signoff sim (1,578 s user, 9 s system), 26.4 minutes of wall time; the 10 ps part (0 to 189.3 ns) 829
*   s (4.4 s/ns), the 2.5 ps part (189.3 to 243.6 ns: the last nominal window 52 s, the 24 kicks 678 s) 730 s
*   (13.4 s/ns). At the rates of the costs above (4.0 and 10.1 s/ns, fewer runs on the machine) the same
*   timeline takes about 1,320 s (22 minutes). Those figures and times are of the deck on the whole cml_buf and
*   mpd_sampler.
* On the load cells (signoff sim signoff/opphase.toml jitter --corner typ, commit 630e6c3, 2026-12-21, schematic,
*   the machine's 8 cores carrying 6 to 10 runs), the whole cells' (the same bench at commit 0bbd6f7, the same
*   day) in brackets: the search's 2 windows (0.6 V: 1.976041 GHz (1.976490); 0.63033 V: 2.000329 GHz (0.62976 V:
*   2.000373)); ictl_a 75.09e-6 (75.07e-6); kint_hz_per_v 799.0e6 (800.8e6), kictl_hz_per_a 2.467e13 (2.476e13),
*   kprop_hz_per_v 272.1e6 (273.0e6), ksw_hz_per_v 4.041e9 (4.050e9); f_nominal_hz 2.000311e9 (2.000267e9),
*   op_drift_hz -17.8e3 (-106.7e3), f_kick_hz 2.004651e9 (the same). The ISF (model/isf.py through the jitter
*   bench): <h> 7.865e11 (7.834e11) rad/C, <h^2> 1.3889e26 (1.3823e26) (rad/C)^2, <h_d^2> 5.483e26 (5.456e26),
*   h from +2.219e13 (+2.155e13) to -2.567e13 (-2.554e13) rad/C, each fit's residual at most 5.7 fs (5.3). The
*   gains move by 0.2 to 0.3% and the ISF's means by 0.4 to 0.5%, the jitter bench's rj_ps stays 22.37 (ring
*   7.57 (7.54), swing 19.73 (19.75) ps). The deck took 548 s of the simulator's CPU (919 s; sim/blocks.py's
*   record), the jitter bench's six decks 675 s (1,046 s), its whole signoff sim 695 s (1,067 s) of user and
*   system time.
* The base's pulses (runs of this deck with the pair's entries alone, gains=0, at commit 83883f9 (not in the project: the same change rebased is fe988d7) with the
*   parameters set, 2026-12-22, typical, schematic): 24 pulses over the cycle of 0.5e-14, 1e-14, 2e-14 and 4e-14
*   V s read <h^2> 1.417e21, 1.122e21, 1.004e21 and 0.995e21 (rad/(V s))^2: the smaller pulses carry a floor of
*   the fits' few fs against shifts of 40 to 170 fs at the peaks; 2e-14 and 4e-14 agree within 1%. The same
*   runs' kicks from collector to emitter at 0.36 and 1.44 fC read <h^2 w> 1.3% over and 0.5% under 0.72 fC's,
*   into t1 <h^2> 0.5% under and 1.8% over. The ISF in series with the base peaks at -1.07e11 and +0.97e11
*   rad/(V s) at phases 0.40 and 0.90 and lies within 3e10 elsewhere: either half of the 24 points gave a mean
*   square 0.31 and 1.59 times the whole's, so that the windows' kicks resolve the peaks.
* With the entries (the jitter bench, signoff sim at commit 83883f9 (not in the project: the same change rebased is fe988d7), 2026-12-22,
*   typical, schematic, the machine carrying other runs): the first run (search, gains, 24 kicks into p1 and 24
*   into t1) 597 s of the simulator's CPU, the second (search, no gains, 24 kicks from XQa1's collector to its
*   emitter and 24 in series with its base) 484 s, side by side; the search reached 2.00016 GHz at vint 0.63038 V
*   in both. Each fit's residual at most 5.5 fs. Again at commit c112966 (the jitter bench, signoff sim,
*   2026-12-22, typical, schematic, other runs beside it): 725 s and 818 s of the simulator's CPU, the same search
*   and figures.
*---- models
* supplied by signoff: the kit's models at the corner, and the cells (bias, v2i_int, v2i_prop, ring, buf_load,
* sampler_load, ref2cml, cml_div2, div_dummy), with the ring's probe ring_probe (sim/jitter_bench.py writes it
* from the ring cell: XQa1's collector, base and emitter brought out as ports); step_bound from
* benches/step_bound.va (compiled at the start)
.model step_bound_m step_bound tmax=2.5p
*---- parameters
* band: 0..7 (code 4*b2 + 2*b1 + b0); vint0: the search's start; nkick, qkick (C), kgap (periods between
* kicks): see the header; nlin: kicks of twice the charge after the others (the linearity check; 0, none, by
* default), at phases linph0 + j/nlin of the period; gains: 1 to measure the gains (windows c), 0 to go from the
* search to the kicks; nkt, nkc, nkb: kicks into the tail node t1 (charge qkick), from XQa1's collector to its
* emitter (qkick) and in series with XQa1's base (a voltage pulse of area phikick, V s), after the nkick into p1;
* nkcw, nkbw: more kicks of those two entries in each of two windows of kwin cycles either side of XQa1's input
* crossings (its ISFs there are narrow peaks)
.param band=4 vint0=0.6 nkick=24 qkick=0.72e-15 kgap=4 nlin=0 linph0=0 gains=1 nkt=0 nkc=0 nkb=0 phikick=2e-14
.param nkcw=0 nkbw=0 kwin=0.075
.csparam bandc={band}
.csparam vint0c={vint0}
.csparam nkickc={nkick}
.csparam qkickc={qkick}
.csparam kgapc={kgap}
.csparam nlinc={nlin}
.csparam linph0c={linph0}
.csparam gainsc={gains}
.csparam nktc={nkt}
.csparam nkcc={nkc}
.csparam nkbc={nkb}
.csparam phikc={phikick}
.csparam nkcwc={nkcw}
.csparam nkbwc={nkbw}
.csparam kwinc={kwin}
.csparam vddc={vdd}
*---- stimulus
* both supplies and the preset logic levels ramp from 0 V in 1 ns
Vd25 vdd25 0 pwl(0 0 1n {vdd25})
Vd12 vdd12 0 pwl(0 0 1n {vdd})
* preset logic levels: bias on, ladder off, the samplers' reference low; the band bits
Ven  en 0 pwl(0 0 1n {vdd})
Vfor force 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
Vref refl 0 0
Vb0  b0 0 pwl(0 0 1n {vdd*(band - 2*floor(band/2))})
Vb1  b1 0 pwl(0 0 1n {vdd*(floor(band/2) - 2*floor(band/4))})
Vb2  b2 0 pwl(0 0 1n {vdd*floor(band/4)})
* the integral node, vprop - vcm and the ring's vrefsw less the bias block's: set window by window (alter)
Vint vint 0 dc {vint0}
Vdv  vprop vcm dc 0
Vsw  vrefsw_r vrefsw dc 0
* the ring's start
Ikick 0 p0 pulse(0 20u 1.5n 20p 20p 60p 1)
* the kicks: Gk's current into p1 is 1 mS times v(nk), Gkt's into the tail node t1 1 mS times v(nkq), Gkc's from
* p6 (XQa1's collector) into t1 (its emitter) 1 mS times v(nkc); Vkb in series with XQa1's base (the base is p0
* plus v(Vkb); its current is the base current); each PWL is set before the kick section (see the header)
Vk  nk 0 pwl(0 0 2n 0) r=0
Rk  nk 0 1k
Gk  0 p1 nk 0 1m
Vkt nkq 0 pwl(0 0 2n 0) r=0
Rkt nkq 0 1k
Gkt 0 t1 nkq 0 1m
Vkc nkc 0 pwl(0 0 2n 0) r=0
Rkc nkc 0 1k
Gkc p6 t1 nkc 0 1m
Vkb qa1b p0 pwl(0 0 2n 0) r=0
* XQa1's collector current, through a 0 V meter
Vmc p6 qa1c 0
* the step bound's enable (see the header)
Vbs nbs 0 dc 0
Nbs nbs step_bound_m
*---- DUT
Xb   en force tap0 tap1 tap2 tap3 vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 0 bias
* the ring and both V-to-Is through their own supply meters; ictl through its meter
Vm25 vdd25 v25d 0
Vm12 vdd12 v12d 0
Xvi  vint ictl_s v25d v12d 0 v2i_int
Xvp  vprop vcm ictl_s ib_v2i v25d 0 v2i_prop
Vmctl ictl_s ictl 0
* the ring as its probe (ring_probe, the ring cell with stage 1's XQa1 collector, base and emitter brought out:
* sim/jitter_bench.py writes it from the ring cell), wired to its kick sources and meter above
Xr   ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vrefsw_r ib_ring v25d 0 qa1c qa1b t1 ring_probe
*---- loads
* the output buffers' input loads (buf_load: an enabled cml_buf's followers and the pairs they drive)
Xbf0 p0 p5 vbcs vdd25 0 buf_load
Xbf1 p1 p6 vbcs vdd25 0 buf_load
Xbf2 p2 p7 vbcs vdd25 0 buf_load
Xbf3 p3 p8 vbcs vdd25 0 buf_load
Xbf4 p4 p9 vbcs vdd25 0 buf_load
Xbf5 p5 p0 vbcs vdd25 0 buf_load
Xbf6 p6 p1 vbcs vdd25 0 buf_load
Xbf7 p7 p2 vbcs vdd25 0 buf_load
Xbf8 p8 p3 vbcs vdd25 0 buf_load
Xbf9 p9 p4 vbcs vdd25 0 buf_load
* the feedback divider's first two stages on p0/p5, the dummy dividers' loads (div_dummy) on the other pairs
Xd1  p0 p5 d1p d1n vbcs vdd25 0 cml_div2
Xd2  d1p d1n d2p d2n vbcs vdd25 0 cml_div2
Xdd1 p1 p6 vbcs vdd25 0 div_dummy
Xdd2 p2 p7 vbcs vdd25 0 div_dummy
Xdd3 p3 p8 vbcs vdd25 0 div_dummy
Xdd4 p4 p9 vbcs vdd25 0 div_dummy
* the multiphase phase detector's samplers' input loads (sampler_load: the master latch) on ref2cml's clock, held
* (ref low: masters tracking)
Xr2c refl ckp ckn vbcs vdd25 vdd12 0 ref2cml
Xs0  p0 p5 ckp ckn vbcs vdd25 0 sampler_load
Xs1  p1 p6 ckp ckn vbcs vdd25 0 sampler_load
Xs2  p2 p7 ckp ckn vbcs vdd25 0 sampler_load
Xs3  p3 p8 ckp ckn vbcs vdd25 0 sampler_load
Xs4  p4 p9 ckp ckn vbcs vdd25 0 sampler_load
Xs5  p5 p0 ckp ckn vbcs vdd25 0 sampler_load
Xs6  p6 p1 ckp ckn vbcs vdd25 0 sampler_load
Xs7  p7 p2 ckp ckn vbcs vdd25 0 sampler_load
Xs8  p8 p3 ckp ckn vbcs vdd25 0 sampler_load
Xs9  p9 p4 ckp ckn vbcs vdd25 0 sampler_load
* the pumps' bias sinks, into sources at their lv pmos diodes' voltage (as the bias bench takes them), rising
* with the supplies
Vi   vi 0 pwl(0 0 1n {vdd-0.5})
Vmi  vi ib_int 0
Vp   vp 0 pwl(0 0 1n {vdd-0.5})
Vmp  vp ib_prop 0
* estimated wire of the top on vcm (vint's is the bench source's)
Cwvcm vcm 0 10f
*---- measures
* rshunt: the ring bench's simulator aid (1 TOhm from every node to ground)
.option method=trap klu rshunt=1e12
.control
pre_shell openvaf $ROOT/benches/step_bound.va -o step_bound.osdi
pre_osdi step_bound.osdi
set num_threads=1
set numdgt=12
save v(p0) v(p5) v(p1) v(p6) i(vmctl) v(nk) v(nkq) v(nkc) v(qa1b) i(vmc)
* ---- constants: the target, the tolerance, the windows' spans and settles, the gain steps
let ft = 2.0e9
let tol = 0.0005*ft
let twin = 9/1.9e9
let twin6 = 6/1.9e9
let settle0 = 60n
let settle = 16n
let k0 = 0.79e9
let dvk = 0.015
let dvprop = 0.05
let dvsw = 0.01
let nsmax = 5
* ---- the run's state
let kind = 0
let nw = 0
let ns = 0
let tnow = 0
let ts = settle0
let vb = vint0c
let va = 0
let fa = 0
let havea = 0
let done = 0
let first = 1
let v2g = 0
let fop = 0
let iop = 0
let flo = 0
let ilo = 0
let fhi = 0
let ihi = 0
let fpr = 0
let fsw = 0
let fnom = 0
let fk = 0
let ta = -1
let t2 = -1
let tl = -1
let ictla = 0
let wa = 0
let wb = 0
alter vint dc = vb
while done eq 0
  let wst = tnow + ts
  let wen = wst + twin
  if kind eq 6
    let wen = wst + twin6
  end
  let tstp = wen + 20p
  delete all
  stop when time > $&tstp
  if first eq 1
    let first = 0
    tran 10p 2u 0 10p
  else
    resume
  end
  let tlast = time[length(time) - 1]
  if tlast lt tstp - 1p
    echo "jitter ring: the transient ended at $&tlast s, before the window's end at $&tstp s"
    quit 1
  end
  echo "jitter ring: window $&nw (kind $&kind) ends at $&tlast s"
  rusage trantime tranpoints
* ---- the window's frequency (whole periods of p0 - p5) and ictl
  let ta = -1
  let t2 = -1
  let tl = -1
  meas tran ta when v(p0)=v(p5) rise=1 from=$&wst to=$&wen > /dev/null
  meas tran t2 when v(p0)=v(p5) rise=2 from=$&wst to=$&wen > /dev/null
  meas tran tl when v(p0)=v(p5) rise=last from=$&wst to=$&wen > /dev/null
  let np = 0
  if ta > 0
    if t2 > ta
      if tl > t2
        let np = floor((tl - ta)/(t2 - ta) + 0.5)
      end
    end
  end
  if np < 3
    echo "jitter ring: window $&nw (kind $&kind, vint $&vb V): fewer than three whole periods to time"
    quit 1
  end
  let fw = np/(tl - ta)
  let ictla = 1
  meas tran ictla avg i(vmctl) from=$&ta to=$&tl > /dev/null
  if ictla > 0.9
    echo "jitter ring: window $&nw: ictl not measured"
    quit 1
  end
  let wa = ta
  let wb = tl
  echo "jitter ring: window $&nw (kind $&kind): vint $&vb V, $&np periods, $&fw Hz, ictl $&ictla A"
* ---- what the window was for, and the next one's sources
  let ts = settle
  if kind eq 0
    let ns = ns + 1
    let search_window = ns
    let search_vint_v = vb
    let search_hz = fw
    print search_window search_vint_v search_hz
    if abs(fw - ft) < tol
      let search_reached = 1
      print search_reached
      let v2g = vb
      let fop = fw
      let iop = ictla
      if gainsc eq 1
        let kind = 1
        let vb = v2g - dvk
        alter vint dc = vb
      else
* ---- no gains: the search's last window is the nominal point; the step bound on, 0.5 ns before the window at 2.5 ps
        let fnom = fw
        let kind = 6
        let ts = 0.5n
        alter vbs dc = 1
      end
    else
      if ns ge nsmax
        echo "jitter ring: the search did not reach 2.0 GHz within 0.05% in $&nsmax windows"
        echo "search_reached = 0"
        quit 1
      end
      let kk = k0
      if havea eq 1
        if abs(vb - va) > 2e-3
          let kk = (fw - fa)/(vb - va)
        end
      end
      if kk < 0.2e9
        let kk = 0.2e9
      end
      if kk > 3e9
        let kk = 3e9
      end
      let vc = vb + (ft - fw)/kk
      if vc < 0.3
        let vc = 0.3
      end
      if vc > 0.9
        let vc = 0.9
      end
      let havea = 1
      let va = vb
      let fa = fw
      let vb = vc
      alter vint dc = vb
    end
  else
    if kind eq 1
      let flo = fw
      let ilo = ictla
      let kind = 2
      let vb = v2g + dvk
      alter vint dc = vb
    else
      if kind eq 2
        let fhi = fw
        let ihi = ictla
        let kind = 3
        let vb = v2g
        alter vint dc = vb
        alter vdv dc = dvprop
      else
        if kind eq 3
          let fpr = fw
          let kind = 4
          alter vdv dc = 0
          alter vsw dc = dvsw
        else
          if kind eq 4
            let fsw = fw
            let kind = 5
            alter vsw dc = 0
          else
            if kind eq 5
* ---- the nominal point at 10 ps; the step bound on, 0.5 ns before the window at 2.5 ps
              let fnom = fw
              let kind = 6
              let ts = 0.5n
              alter vbs dc = 1
            else
              let fk = fw
              let done = 1
            end
          end
        end
      end
    end
  end
  let nw = nw + 1
  let tnow = tstp
end
* ---- the gains
let f_op_hz = fop
let v2g_v = v2g
let ictl_a = iop
let kint_hz_per_v = 0
let kictl_hz_per_a = 0
let kprop_hz_per_v = 0
let ksw_hz_per_v = 0
if gainsc eq 1
  let kint_hz_per_v = (fhi - flo)/(2*dvk)
  let kictl_hz_per_a = (fhi - flo)/(ihi - ilo)
  let kprop_hz_per_v = (fpr - fnom)/dvprop
  let ksw_hz_per_v = (fsw - fnom)/dvsw
end
let gains_measured = gainsc
let f_nominal_hz = fnom
let f_kick_hz = fk
print f_op_hz v2g_v ictl_a gains_measured kint_hz_per_v kictl_hz_per_a kprop_hz_per_v ksw_hz_per_v f_nominal_hz f_kick_hz
* ---- the kicks' placement, from p1's rising crossings of its mid level in the last window
let p1max = 0
let p1min = 0
meas tran p1max max v(p1) from=$&wa to=$&wb > /dev/null
meas tran p1min min v(p1) from=$&wa to=$&wb > /dev/null
let p1mid = (p1max + p1min)/2
let r1 = -1
let r2 = -1
let rl = -1
meas tran r1 when v(p1)=$&p1mid rise=1 from=$&wa to=$&wen > /dev/null
meas tran r2 when v(p1)=$&p1mid rise=2 from=$&wa to=$&wen > /dev/null
meas tran rl when v(p1)=$&p1mid rise=last from=$&wa to=$&wen > /dev/null
if r1 < 0
  echo "jitter ring: no rising crossing of p1 in the last window"
  quit 1
end
let npr = floor((rl - r1)/(r2 - r1) + 0.5)
let tper = (rl - r1)/npr
* the kick section's base: a rising crossing of p1 at least 2.2 ns after this stop (Vk reads its new corners at
* its next breakpoint, within the 2 ns its PWL repeats)
let mb = ceil((tnow + 2.2n - rl)/tper)
let tbase = rl + mb*tper
* the windows of the pair's entries: about p0 - p5's falling zero crossing (XQa1's input at balance, its phase
* from p1's rising crossing) and half a period later (its rising one)
let tfx = -1
meas tran tfx when v(p0)=v(p5) fall=1 from=$&r1 to=$&wen > /dev/null
if tfx < 0
  echo "jitter ring: no falling crossing of p0 - p5 in the last window"
  quit 1
end
let phw = (tfx - r1)/tper
let phw = phw - floor(phw)
let kick_window_phase = phw
print kick_window_phase
let n1 = nkickc + nlinc
let nce = nkcc + 2*nkcwc
let nvb = nkbc + 2*nkbwc
let nkt = n1 + nktc + nce + nvb
let ks = vector(nkt)
let kq = vector(nkt)
let ke = vector(nkt)
* kick k at cycle c + phase ph after tbase; the next kick kgap cycles on, one more if its phase is the smaller.
* Their order: nkick into p1, nlin into p1 of twice the charge, then nkt into t1, nkc from XQa1's collector to
* its emitter, nkb in series with XQa1's base (entries 0, 0, 1, 2, 3), each group at phases (j + 0.5)/its number
let c = 0
let phprev = 0
let k = 0
while k < nkt
  if k < nkickc
    let ph = (k + 0.5)/nkickc
    let kq[k] = qkickc
    let ke[k] = 0
  else
    if k < n1
      let ph = linph0c + (k - nkickc)/nlinc
      let ph = ph - floor(ph)
      let kq[k] = 2*qkickc
      let ke[k] = 0
    else
      if k < n1 + nktc
        let ph = (k - n1 + 0.5)/nktc
        let kq[k] = qkickc
        let ke[k] = 1
      else
        if k < n1 + nktc + nce
          let j = k - n1 - nktc
          let nu = nkcc
          let nw = nkcwc
          let kq[k] = qkickc
          let ke[k] = 2
        else
          let j = k - n1 - nktc - nce
          let nu = nkbc
          let nw = nkbwc
          let kq[k] = phikc
          let ke[k] = 3
        end
* the group's nu kicks at (j + 0.5)/nu, then nw in each window, kwin either side of its centre
        if j < nu
          let ph = (j + 0.5)/nu
        else
          let jj = j - nu
          let win = floor(jj/nw)
          let ph = phw + 0.5*win + kwinc*(2*(jj - win*nw + 0.5)/nw - 1)
          let ph = ph - floor(ph)
        end
      end
    end
  end
  if k > 0
    if ph < phprev
      let c = c + 1
    end
  end
  let ks[k] = tbase + (c + ph)*tper
  let phprev = ph
  let c = c + kgapc
  let k = k + 1
end
* each pulse starts 3 ps before its phase's time (its centre there)
let ks = ks - 3p
* each entry's PWL: (0, 0), then four corners a kick of that entry (0, up 2 ps, flat 2 ps, down 2 ps: Vk, Vkt
* and Vkc through their 1 mS, v = q/4 ps/1 mS; Vkb itself, v = phikick/4 ps), then 0 until 1 s; a source with no
* kick keeps its zero PWL
let ie = 0
while ie < 4
  let nent = floor(mean(ke eq ie)*nkt + 0.5)
  if nent > 0
    let pv = vector(8*nent + 4)
    let pv[0] = 0
    let pv[1] = 0
    let m = 2
    let k = 0
    while k < nkt
      if ke[k] eq ie
        let vk = kq[k]/4p/1m
        if ie eq 3
          let vk = kq[k]/4p
        end
        let tk0 = ks[k]
        let pv[m] = tk0
        let pv[m+1] = 0
        let pv[m+2] = tk0 + 2p
        let pv[m+3] = vk
        let pv[m+4] = tk0 + 4p
        let pv[m+5] = vk
        let pv[m+6] = tk0 + 6p
        let pv[m+7] = 0
        let m = m + 8
      end
      let k = k + 1
    end
    let pv[m] = 1
    let pv[m+1] = 0
    if ie eq 0
      alter @vk[pwl] = pv
    end
    if ie eq 1
      alter @vkt[pwl] = pv
    end
    if ie eq 2
      alter @vkc[pwl] = pv
    end
    if ie eq 3
      alter @vkb[pwl] = pv
    end
  end
  let ie = ie + 1
end
let tend = ks[nkt-1] + kgapc*tper
delete all
stop when time > $&tend
resume
let tlast = time[length(time) - 1]
if tlast lt tend - 1p
  echo "jitter ring: the transient ended at $&tlast s, before the kick section's end at $&tend s"
  quit 1
end
rusage trantime tranpoints
* ---- the first kick's charge as delivered: 1 mS times the trapezoid sum of v(nk) over its pulse's time points
let nt = length(time)
let ia = nt - floor(mean(time ge (ks[0] - 1p))*nt + 0.5)
let ib = nt - floor(mean(time gt (ks[0] + 7p))*nt + 0.5) - 1
let tq = time[ia, ib]
let vq = v(nk)[ia, ib]
let nq = length(tq)
let qkick_meas_c = 1m*mean((tq[1, nq - 1] - tq[0, nq - 2])*(vq[1, nq - 1] + vq[0, nq - 2]))*(nq - 1)/2
* the same for the first kick of each other entry: Gkt's and Gkc's charge, Vkb's area (V s) across it
let qkick_t1_meas_c = 0
let qkick_ce_meas_c = 0
let phikick_meas_vs = 0
let ie = 1
while ie < 4
  let nent = floor(mean(ke eq ie)*nkt + 0.5)
  if nent > 0
    let j = 0
    while ke[j] ne ie
      let j = j + 1
    end
    let ia = nt - floor(mean(time ge (ks[j] - 1p))*nt + 0.5)
    let ib = nt - floor(mean(time gt (ks[j] + 7p))*nt + 0.5) - 1
    let tq = time[ia, ib]
    let nq = length(tq)
    if ie eq 1
      let vq = v(nkq)[ia, ib]
    end
    if ie eq 2
      let vq = v(nkc)[ia, ib]
    end
    if ie eq 3
      let vq = v(qa1b)[ia, ib] - v(p0)[ia, ib]
    end
    let area = mean((tq[1, nq - 1] - tq[0, nq - 2])*(vq[1, nq - 1] + vq[0, nq - 2]))*(nq - 1)/2
    if ie eq 1
      let qkick_t1_meas_c = 1m*area
    end
    if ie eq 2
      let qkick_ce_meas_c = 1m*area
    end
    if ie eq 3
      let phikick_meas_vs = area
    end
  end
  let ie = ie + 1
end
let phikick_vs = phikc
let nkick_t1 = nktc
let nkick_ce = nce
let nkick_vb = nvb
print qkick_t1_meas_c qkick_ce_meas_c phikick_vs phikick_meas_vs nkick_t1 nkick_ce nkick_vb
let qkick_c = qkickc
let nkick = nkickc
let nlin = nlinc
let kgap = kgapc
let op_drift_hz = fnom - fop
print qkick_c qkick_meas_c nkick nlin kgap op_drift_hz
* ---- kicks.txt and wave.txt (from the last nominal window's start to the end)
set wr_singlescale
set wr_vecnames
let i0 = nt - floor(mean(time ge wst)*nt + 0.5)
set tplot = $curplot
let wt = time[i0, nt - 1]
let w1 = v(p1)[i0, nt - 1]
let w6 = v(p6)[i0, nt - 1]
let wz = v(p0)[i0, nt - 1]
let w5 = v(p5)[i0, nt - 1]
let wc = i(vmc)[i0, nt - 1]
setplot new
let t_start_s = {$tplot}.ks
let q_c = {$tplot}.kq
let entry = {$tplot}.ke
setscale t_start_s
wrdata kicks.txt q_c entry
setplot new
let time = {$tplot}.wt
let p1 = {$tplot}.w1
let p6 = {$tplot}.w6
let p0 = {$tplot}.wz
let p5 = {$tplot}.w5
let ic_a1 = {$tplot}.wc
setscale time
wrdata wave.txt p1 p6 p0 p5 ic_a1
.endc
.end
