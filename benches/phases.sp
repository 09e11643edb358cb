* phases: the ten phases' adjacent spacings of the ring at 2.0 GHz, loaded as in the top, untrimmed (mismatch samples)
*
* What it measures, in one transient from the supply ramp: the times of eleven crossings of each of the ten
*   phases after the ring has settled, written to crossings.txt; benches/phases_post.py turns them
*   into the spacing of each adjacent pair (p0 to p1, ..., p8 to p9, p9 to p0, in their order round the ring) less
*   a tenth of the period, each the mean over 8 periods, and prints the largest, spacing_err_ps (the
*   specification's row phase_spacing), and the pair it is.
* A sample. signoff runs the deck once for each of the row's samples, each with the kit's mismatch models (the
*   corner libraries' mismatch sections) and its own fixed seed (.option seed); the deck has no mismatch or seed of
*   its own. Run with no samples (signoff sim --samples 0) it simulates the nominal ring.
* Untrimmed: nothing is set by sample. Every sample holds the same vint, band and vprop, so each mismatch sample's
*   ring runs at its own frequency near 2.0 GHz, and its spacings are taken against a tenth of its own period.
* The circuit is the ring bench's (benches/ring.sp, whose loads section says what each phase drives and why), as
*   the jitter bench's ring deck has it: bias, v2i_int and v2i_prop summing into ictl, the ring in band 4 (2.0 GHz
*   lies in band 4 at typical), the ten output buffers' and the ten samplers' input loads as their load cells
*   (buf_load, an enabled cml_buf's input; sampler_load, mpd_sampler's master latch, on ref2cml's held clock; each
*   held to its block's input load by its load bench), cml_div2 on p0/p5 driving a second, div_dummy on the other
*   four pairs; the pumps' bias sinks into sources at their diodes' voltage.
* vint: 0.75 V, held by a bench source straight on v2i_int's input (a gate), as the ring bench, the jitter
*   bench's ring deck, the loop bench's ring deck and the MPD bench hold it (the top's vint is the loop filter's
*   integral capacitor: no source impedance of note at the ring's speeds); vprop = vcm. The value is the 2.0 GHz
*   vint of typical in band 4 with the band capacitors of the slowest band's placement: the jitter bench's ring
*   deck read 1.99957 GHz there, within its search's 0.05% at its first window (signoff sim of the jitter bench at
*   typ, 2026-12-23, schematic), and the ring bench's curve crosses 2.0 GHz at 0.7502 V (blocks/ring.sp's header).
*   The nominal ring here runs at 2.0000 GHz, period 499.99 ps (signoff sim of this bench with no samples, the
*   same day).
* Start: a 1 ns ramp of both supplies from 0 V with no operating point, a 20 uA 100 ps pulse into p0 at 1.5 ns (the
*   ring bench's start); the band bits rise with the supplies to band 4 and stay there.
* Timeline and time step (method=trap). tran runs at a largest step of 20 ps; at tset = 42 ns a bench element,
*   step_bound (benches/step_bound.va, compiled into the run folder by openvaf at the start; the jitter bench's
*   ring deck's, and its reasons), bounds the step to 10 ps (50 a period, the project's step for every run that
*   times the ring), a truncation-error bound that keeps trap's order; after tpre = 3 ns at 10 ps the window starts
*   at 45 ns and runs 14 periods of 1.9 GHz (to 52.4 ns), which hold each phase's ncyc = 11 crossings (below) down
*   to 1.9 GHz. The settle: from the supply ramp the ring with its loads reaches its frequency near 40 ns (the bias
*   block's start, then vpg's slew; the ring's period 662 ps at 38 ns, 501 ps at 41 ns), then its period swings
*   by about 2% and is within 0.2% of its settled value by 46 ns and 0.1% by 48 ns; the pairs' errors settle
*   sooner: their means over 8 periods from 44 ns on lie within 0.03 ps of their means from 80 ns (sample 8,
*   below). Checks (2026-12-22, typical, schematic, ngspice with signoff's start-up file; the copies are not in the
*   project): signoff's run decks of this bench's samples (commit 1c01885) copied with one change each: sample 1
*   with its window at 63 ns (tset 60 ns) read 2.979 ps against the bench's 3.000, sample 2 with a 5 ps step bound
*   over the window 1.625 against 1.624 ps; a copy of an earlier form of this deck (its circuit the same) with
*   sample 8's header (the kit's mismatch models, seed 8), run at 10 ps from the ramp to 100 ns with its ten
*   phases' differences written out and their crossings interpolated by a script: each pair's mean over 8 periods
*   from 44 ns within 0.03 ps of the same from 80 ns, and the same as in a run with a 20 ps settle to 40 ns within
*   0.03 ps. The 20 ps settle costs about 0.6 of the 10 ps step's CPU a simulated ns (0.69 against 1.13 s/ns in
*   those two runs).
* Crossings: phase k (0..4) where v(pk) - v(p(k+5)) rises through 0, phase k + 5 where it falls (the differential
*   crossings, as the top's blocks take each pair: pk and p(k+5) are a stage's two outputs), each phase's ncyc
*   crossings from half a period of 2.0 GHz after its first crossing in the window (meas when, the linear
*   interpolation between the time points; meas misreads a crossing within about a step after its from=, see the
*   measures), so that the ten phases' lists start at different points of a period and the post takes the periods
*   that all ten reach over (9 or more, 10 in the runs below; it uses the first 8). meas gives 7 significant
*   digits: 10 fs at 45 to 52 ns, against spacing errors of tenths of a ps to ps. A phase with fewer than ncyc
*   crossings in the window, or a transient that ends short of it, ends the run (exit 1).
* Table: crossings.txt (wrdata: a row a crossing, n = 1..ncyc, a column a phase, p0 .. p9, in s), read by
*   benches/phases_post.py.
* Prints: the simulator's time points and CPU time (rusage), and sim_cpu_s at the end.
* Figures (signoff sim signoff/opphase.toml phases --corner typ on the tree of the slowest band's placement,
*   2026-12-23, schematic, the 16 samples of the row, up to eight side by side on the machine's 8 cores with other
*   work on it): spacing_err_ps 1.418 to 3.057 ps, every sample within the specification's 4 ps; the worst, sample
*   1, +3.057 ps from p6 to p7; the samples' periods 472.6 to 524.4 ps (1.907 to 2.116 GHz, untrimmed), each within
*   0.09% over its window; a pair's error moved by up to 0.33 ps from period to period (spacing_wander_ps: the
*   interpolation, phases_post.py's header). Sample by sample: docs/phases.md. The nominal ring (--samples 0, the
*   same tree and day): 0.0326 ps (p9 to p0), period 499.99 ps.
* Run time (the same runs): 47.0 to 51.8 s of the simulator's CPU a sample (sim_cpu_s), 786 s for the 16 (13.1
*   minutes; the whole signoff sim 788.3 s user and 3.6 s system, its posts and the step bound's compile
*   included), 2.3 minutes of wall for the 16. The nominal run 50.5 s.
*---- models
* supplied by signoff: the kit's models at the corner (its mismatch models and the sample's seed for a row's
* samples), and the cells (bias, v2i_int, v2i_prop, ring_core, ring_replica, buf_load, sampler_load, ref2cml,
* cml_div2, div_dummy); the ring, which wires its two cells, from its own file; step_bound from
* benches/step_bound.va (compiled at the start)
.include $ROOT/blocks/ring.sp
.model step_bound_m step_bound tmax=10p
*---- parameters
* vint0: the integral node, held (the header); band: 0..7 (code 4*b2 + 2*b1 + b0); tset: the settle's end, from
* which the step is at most 10 ps; tpre: the 10 ps run before the crossings' window; ncyc: the crossings a phase;
* tmaxs: the largest step of the settle
.param vint0=0.75 band=4 tset=42n tpre=3n ncyc=11 tmaxs=20p
.csparam tsetc={tset}
.csparam tprec={tpre}
.csparam ncycc={ncyc}
.csparam tmaxsc={tmaxs}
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
* the integral node (held) and vprop = vcm
Vint vint 0 dc {vint0}
Vdv  vprop vcm dc 0
* the ring's start
Ikick 0 p0 pulse(0 20u 1.5n 20p 20p 60p 1)
* the step bound's enable: on at tset
Vbs nbs 0 pwl(0 0 {tset} 0 {tset+1p} 1)
Nbs nbs step_bound_m
*---- DUT
Xb   en force tap0 tap1 tap2 tap3 vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 0 bias
Xvi  vint ictl vdd25 vdd12 0 v2i_int
Xvp  vprop vcm ictl ib_v2i vdd25 0 v2i_prop
Xr   ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vrefsw ib_ring vdd25 0 ring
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
save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9)
* the window: from tset + tpre, ncyc + 3 periods of 1.9 GHz (each phase's ncyc crossings in it, from half a period
* of 2.0 GHz after its first, down to 1.9 GHz)
let twin = tsetc + tprec
let tend = twin + (ncycc + 3)/1.9e9
let thalf = 0.5/2.0e9
tran $&tmaxsc $&tend 0 $&tmaxsc
let tlast = time[length(time) - 1]
if tlast lt tend - 1p
  echo "phases: the transient ended at $&tlast s, before the window's end at $&tend s"
  quit 1
end
rusage trantime tranpoints
* ---- the crossings: phase k (0..4) where v(pk) - v(p(k+5)) rises through 0, phase k + 5 where it falls. meas
* misreads a crossing that lies within about a time step after its from= (on the stand-in of tests/test_phases_deck.py
* at 10 ps steps: missed 0.58 and 1.0 ps after it, read 0.16 ps early 1.5 ps after it and 0.04 ps early 6 ps after
* it; in sample 12 of this bench's first 16-sample run, at commit ed66884, p0's first crossing 0.58 ps after the
* window's start made its first period 2 ps long), so each phase's crossings are taken from half a period of
* 2.0 GHz after its first crossing in the window: half a period from any crossing of its own
let nc = ncycc
let cr = vector(10*nc)
let k = 0
while k < 5
  let kk = k + 5
  let tr = -1
  let tf = -1
  meas tran tr when v(p$&k)=v(p$&kk) rise=1 from=$&twin to=$&tend > /dev/null
  meas tran tf when v(p$&k)=v(p$&kk) fall=1 from=$&twin to=$&tend > /dev/null
  if tr < twin
    echo "phases: phase $&k does not cross in the window"
    quit 1
  end
  if tf < twin
    echo "phases: phase $&kk does not cross in the window"
    quit 1
  end
  let fr = tr + thalf
  let ff = tf + thalf
  let n = 1
  while n le nc
    let tr = -1
    let tf = -1
    meas tran tr when v(p$&k)=v(p$&kk) rise=$&n from=$&fr to=$&tend > /dev/null
    meas tran tf when v(p$&k)=v(p$&kk) fall=$&n from=$&ff to=$&tend > /dev/null
    if tr < fr
      echo "phases: phase $&k has fewer than $&n crossings in the window"
      quit 1
    end
    if tf < ff
      echo "phases: phase $&kk has fewer than $&n crossings in the window"
      quit 1
    end
    let cr[k*nc + n - 1] = tr
    let cr[kk*nc + n - 1] = tf
    let n = n + 1
  end
  let k = k + 1
end
* ---- crossings.txt: a row a crossing (n = 1..ncyc), a column a phase (p0 .. p9), in s
set wr_singlescale
set wr_vecnames
set tplot = $curplot
setplot new
let n = vector(ncycc) + 1
let nc = ncycc
let p0 = {$tplot}.cr[0, nc - 1]
let p1 = {$tplot}.cr[nc, 2*nc - 1]
let p2 = {$tplot}.cr[2*nc, 3*nc - 1]
let p3 = {$tplot}.cr[3*nc, 4*nc - 1]
let p4 = {$tplot}.cr[4*nc, 5*nc - 1]
let p5 = {$tplot}.cr[5*nc, 6*nc - 1]
let p6 = {$tplot}.cr[6*nc, 7*nc - 1]
let p7 = {$tplot}.cr[7*nc, 8*nc - 1]
let p8 = {$tplot}.cr[8*nc, 9*nc - 1]
let p9 = {$tplot}.cr[9*nc, 10*nc - 1]
setscale n
wrdata crossings.txt p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
* the simulator's CPU time so far, as sim_cpu_s (benches/ngspice_cpu.sh), for the README's table of the benches' time
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
.end
