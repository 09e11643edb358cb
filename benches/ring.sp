* ring: tuning curves of the ten-phase ring in its eight bands, loaded as in the top, with bias and both V-to-Is
*
* The circuit is the top's (opphase) around the ring: bias, v2i_int and v2i_prop summing into ictl, the ring,
* and every block the ring's phases drive, wired as in the top (see loads). vint and vprop - vcm come from
* bench sources (the integral and proportional nodes, capacitor nodes in the IP; vcm is the bias block's), the
* band bits b0 b1 b2 are preset logic levels. A point's frequency is that of p0 - p5, from the times of its
* rising zero crossings (edge timing) over the whole periods of its window after the window's settle (three
* or more).
* Start: one transient from a 1 ns ramp of both supplies from 0 V, so that no operating point of the whole
* circuit is needed (with the bandgap-referred bias block the operating points of this circuit failed at the
* slow and fast corners, with rshunt of 1e12 down to 1e8 Ohm: gmin and source stepping and the transient
* operating point). The preset logic levels rise with the supplies; a 20 uA, 100 ps current pulse into p0 at
* 1.5 ns starts the ring the same way at every corner. The first window settles 60 ns: the bias block's unit
* tail is within 0.5% of its operating point 22 to 31 ns after the ramp and vbcs settles in 32 to 57 ns (the
* bias bench, three corners); the deck prints ring_settle_drift_pct, band 0's frequency over the periods of
* 50 to 55 ns against its window's (after 60 ns).
* Windows, one after another in the one transient (band bits and levels change at a window's start, 50 ps
* edges):
*   windows 0 to 15: vint 0.30 V, bands 0..7, then vint 0.90 V, bands 0..7. Window 0 settles 60 ns from the
*     ramp, window 8 35 ns after the step of vint, the others 0.7 ns after a band switch (the swing is the
*     replica's and does not move with the band capacitors, and each capacitor's bottom plate sits at 0 V
*     on or off: a switched band is at its frequency within a period). After a step of vint the replica loop
*     overshoots: in band 4 at typical from 0.3 to 0.9 V the ring ran 1.5% above its final frequency 12 ns
*     after the step and 1.1% 16 ns after it, and was within 0.013% from 24 ns on; after a step of 0.05 V it
*     was 0.07% above 8 ns after the step and within 0.01% from 12 ns (16 ns at slow) (the ring bench's
*     circuit held in band 4 from the ramp, typical and slow, 2026-12-20, schematic). The settles were 15 ns
*     and 8 ns before: by those runs they left about 1% and 0.07%.
*   windows 16 to 20: the band of 2.0 GHz, the band whose line through its 0.30 V and 0.90 V points crosses
*     2.0 GHz nearest vint 0.6 V (if none does, the band whose mean of the two lies nearest 2.0 GHz, at
*     0.6 V), at that crossing v2g; the transient stops after window 15, the deck finds the band and v2g and
*     sets the sources of the windows after it (alter of their pwl), and the transient resumes. Vint steps up
*     by 0.05 V a window: v2g - 0.10 V (35 ns settle after the band switch and the step from 0.90 V, not a
*     point), v2g - 0.05, v2g (a check, not a point), v2g + 0.05 (16 ns settles), then (v2g, vprop - vcm =
*     +0.1 V), 16 ns. Every point of
*     the gain follows the same step of vint, so that what is left of the replica loop's settling is common to
*     them and drops out of the gain (a form that stepped vint both ways with 3 to 5 ns settles read a kinked
*     curve at the slow corner); the deck prints ring_2g_bend_mhz, the point at v2g less the mean of its two
*     neighbours (the curve's bend and what the settling leaves).
*   With the parameter gains = 0 the transient does not resume after window 15: the band rows' sixteen points
*     alone, on the same timeline, for about 57% of the time (sim/ring_bands.py, signoff/bands.toml); then
*     ring_table.txt holds those sixteen, ring_prop.txt its header alone, and the deck prints no ring_2g_bend_mhz.
* Tables (in the run folder, read by benches/ring_post.py, which prints the figures):
*   ring_table.txt (band vint_v freq_ghz power_mw): windows 0 to 15 and the points at v2g -+ 0.05 V;
*   ring_prop.txt (band vint_v dvprop_v freq_ghz): at v2g, the mean of the v2g -+ 0.05 V points as the
*     vprop = vcm point (the curve's bend puts it within about 0.3 MHz of the point itself) and window 20.
*   power_mw: ring, v2i_int and v2i_prop from both supplies (their own meters), over the timed periods.
* A band's curve rises with vint (ictl does, and the ring's frequency with it), so its 0.30 V and 0.90 V points
* are its lowest and highest frequencies; the post checks that every band's points rise.
* Loads: as the top wires them, every phase pk drives
*   - the inp of output buffer k and the inn of buffer k+5 (mod 10): ten buf_load, the load cell of an enabled
*     cml_buf's input (its followers and the three pairs they drive, as transistors; never in the top), which
*     its load bench (benches/buf_load.sp) holds within 1 fF of the buffer's input load on its lane at every
*     corner (the project's row buf_load_match; the runs in its header);
*   - the inp of sampler k and the inn of sampler k+5 (mod 10): ten sampler_load, the load cell of mpd_sampler's
*     input (its master latch whole, as transistors), held within 1 fF of the sampler's by its load bench
*     (benches/sampler_load.sp, row sampler_load_match), on ref2cml's clock, its ref held low (a preset level):
*     ckp low, ckn high, every master tracking. The sampler's data pair has a tail of its own, so its load on
*     the phase is nearly the same with the clock low or high (the ring's frequency moved by 0.008% between the
*     two at typical: mpd_sampler's header);
*   - one cml_div2 clock input: p0/p5 the first divider, which drives the second; p1/p6 .. p4/p9 a div_dummy
*     each (cml_div2's clock input alone: its input stage, its latches' clock pairs and tails, the latches in a
*     fixed state; no outputs), as in the top.
*   The route from the ring to these blocks is in the ring's own wire load. All the loads, bias and ref2cml
*   take vbcs from the bias block, and the load cells take their blocks' tails (13 units for a buffer, the
*   sampler's 1.5 and 1), so vbcs's base-current load is the top's (less cml2cmos, which draws none). The
*   whole buffers and samplers cost more than half the bench's time (the runs below); the loop bench, whose
*   subject is the whole top, keeps them.
* Time step: at most 10 ps (.option method=trap), 1/50 of the 2.0 GHz period, the step of the loop bench's
*   transistor run, so that the band of 2.0 GHz and its gain are timed as the loop runs them; the faster bands
*   get fewer steps a period (22 at 4.6 GHz). Against a step of 1/50 of the fastest period (4.7 ps at typical,
*   3.9 ps at fast; this bench at typical, 2026-12-20, schematic, the ring before its bottom-plate resistors)
*   the 10 ps step read fmin 1.3595 against 1.3611 GHz (-0.12%), fmax 3.7185 against 3.7366 GHz (-0.48%), the
*   least overlap 5.185 against 5.327%, the 2.0 GHz point at vint 0.5664 against 0.5618 V (0.18% of
*   frequency) and K_int there 777.5 against 786.1 MHz/V, and took 25 minutes of wall time against 44 on the
*   same loaded machine.
* Run time on one thread (signoff sim of the bench at typical, slow and fast, and `signoff run signoff/bands.toml`
*   at its five corners, 2026-12-23, schematic, 10 ps step, these settles, the machine's 8 cores carrying 4 to 8
*   runs; sim_cpu_s, the simulator's CPU): 417, 383 and 495 s at typical, slow and fast (7.0, 6.4 and 8.3 minutes
*   of wall); 404 (fast_hot), 405 (fast_hot_low), 381 (fast_hot_split), 367 (slow_split) and 494 s (slow_cold),
*   2,051 s (34.2 minutes) for the five. The transient is about 260 ns long. Without the gain windows (gains = 0,
*   sim/ring_bands.py in signoff run signoff/bands.toml, the same day) it ends at window 15 and took 228, 256, 237,
*   246 and 294 s at those five corners (1,261 s, 21.0 minutes), with the same band figures to their printed
*   digits. The whole cml_buf and mpd_sampler in
*   place of the load cells took about twice as long (821, 617 and 962 s at typical, slow and fast, commit
*   0bbd6f7, 2026-12-21).
* Figures (the same runs; typical / slow / fast): fmin 1.2775 / 1.0026 / 1.5987 GHz, fmax 3.4294 / 2.6478 / 4.2421
*   GHz, least overlap 7.372 / 4.135 / 9.446 % (bands 1 and 2 at each), 2.0 GHz in band 4 / 2 / 6 at vint 0.7502 /
*   0.7493 / 0.654 V, K_int there 780.1 / 673.2 / 859.0 MHz/V, K_prop 254.2 / 223.7 / 285.1 MHz/V, power 8.989 /
*   7.376 / 10.40 mW; ring_settle_drift_pct 0.0021 / -2.39 / 0.16, ring_2g_bend_mhz -0.12 / +0.26 / +0.05. At the
*   crossings (signoff/bands.toml; blocks/ring.sp's header has their band figures) ring_settle_drift_pct is -0.02
*   (fast_hot), 0.003 (fast_hot_low), 0.026 (fast_hot_split), -2.32 (slow_split) and -7.74 % (slow_cold): at slow
*   transistors band 0 is still rising 50 to 55 ns after the ramp, most at -20 C (signoff/pending, ring-slow-start).
*   The load cells against the whole cells (signoff sim at each corner on commits 630e6c3 and 0bbd6f7, 2026-12-21)
*   read the sixteen band ends -570 to +533 ppm apart, of both signs at every corner and with no trend along the
*   bands (cells that loaded the phases more or less would move every point one way); the cause is not traced
*   (signoff/pending, ring-bench-scatter). The load cells' own difference from their blocks' input load is at most
*   0.05 fF (buf_load) and 0.09 fF (sampler_load) per input (their headers), against some 100 fF on each phase.
* KLU solves the matrix; rshunt (see measures) is kept from the form that started from operating points. A
* point whose crossings can't be timed is written as "fail", which the post refuses, and counted in
* ring_failed_points.
*---- models
* supplied by signoff: the kit's models at the corner, and the cells (bias, v2i_int, v2i_prop, ring_core,
* ring_replica, buf_load, sampler_load, ref2cml, cml_div2, div_dummy); the ring, which wires its two cells, from
* its own file
.include $ROOT/blocks/ring.sp
*---- parameters
* guesses (they set only the windows' lengths): band 0 at vint 0.30 V, from the corner's 2.5 V supply (2.27, 2.86
* and 3.48 GHz at slow, typical and fast, whose vdd25 are 2.375, 2.5 and 2.625 V), 5 to 7% under it for the
* windows (fast transistors hot with vdd25 at 2.375 V start band 0 at 3.31 GHz, far above the guess: longer
* windows, no fewer periods); a high guess of the ratio of one band to the next slower one there (1.08 to 1.16
* for bands 0..3 at every corner run)
.csparam fa0lo={0.90*(3.0e9 + 5.2e9*(vdd25 - 2.5))}
.csparam rbhi=1.17
* the supplies, for the power figures
.csparam vddc={vdd}
.csparam vdd25c={vdd25}
* gains = 1: every window, the band of 2.0 GHz's (16 to 20, its gains) too; 0: the transient stops after window
* 15, the band rows' windows alone on the same timeline up to there (sim/ring_bands.py, signoff/bands.toml)
.param gains=1
.csparam gainsc={gains}
*---- stimulus
* both supplies and the preset logic levels ramp from 0 V in 1 ns
Vd25 vdd25 0 pwl(0 0 1n {vdd25})
Vd12 vdd12 0 pwl(0 0 1n {vdd})
* preset logic levels: bias on, ladder off, the samplers' reference low
Ven  en 0 pwl(0 0 1n {vdd})
Vfor force 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
Vref refl 0 0
* the band bits, the integral node and vprop = vcm + dv: placeholders, each set window by window by the deck
* (alter of the pwl); window 0 is band 0 (every bit low) at vint 0.30 V
Vb0  b0 0 pwl(0 0 1 0)
Vb1  b1 0 pwl(0 0 1 0)
Vb2  b2 0 pwl(0 0 1 0)
Vint vint 0 pwl(0 0.3 1 0.3)
Vdv  vprop vcm pwl(0 0 1 0)
* the ring's start
Ikick 0 p0 pulse(0 20u 1.5n 20p 20p 60p 1)
*---- DUT
Xb   en force tap0 tap1 tap2 tap3 vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 0 bias
* the ring and both V-to-Is through their own supply meters
Vm25 vdd25 v25d 0
Vm12 vdd12 v12d 0
Xvi  vint ictl v25d v12d 0 v2i_int
Xvp  vprop vcm ictl ib_v2i v25d 0 v2i_prop
Xr   ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vrefsw ib_ring v25d 0 ring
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
* rshunt: 1 TOhm from every node to ground (2.6 pA at vdd25), a simulator aid: without it the operating point
* of band 6 at vint 0.63 V failed at the fast corner in the form that started from operating points
.option method=trap klu rshunt=1e12
.control
set tabfile = ring_table.txt
set propfile = ring_prop.txt
echo "band vint_v freq_ghz power_mw" > $tabfile
echo "band vint_v dvprop_v freq_ghz" > $propfile
save v(p0) v(p5) i(vm25) i(vm12)
* every vector that lasts from one pass to the next is made here, in the constant plot. Windows: cw (code),
* lw (vint), dw (vprop - vcm), sw (settle), flo (a low guess of the frequency), kw (1: a point of
* ring_table.txt, 2: of ring_prop.txt, 0: settle only, 3: the check at v2g), tw (starts; tw[21] the end)
let np_min = 3
let nwa = 16
let nwt = 21
let fa = vector(8)
let fb = vector(8)
let fw = vector(21)
let pw = vector(21)
let ok = vector(21)
let flo = vector(21)
let cw = vector(21)
let lw = vector(21)
let dw = vector(21)
let sw = vector(21)
let kw = vector(21)
let tw = vector(22)
let pv0 = vector(70)
let pv1 = vector(70)
let pv2 = vector(70)
let pvi = vector(70)
let pvd = vector(70)
let tmaxv = 1e-12
let tstop = 0
let tsa = 0
let k = 0
let ka = 0
let kb = 0
let m = 0
let c = 0
let np = 0
let wk = 0
let a0 = 0
let b0 = 0
let nfail = 0
let v2g = 0.6
let band2g = -1
let best = 1e3
let nearb = 0
let neard = 1e30
let vx = 0
let fx = 0
let fx0 = 0
let pwk = 0
let dv = 0
let pass = 0
let fd0 = 0
let drift = 0
let bend = 0
* ---- windows 0 to 15: bands 0..7 at vint 0.30 V, then at 0.90 V
let k = 0
while k < 16
  let cw[k] = k - 8*floor(k/8)
  let lw[k] = 0.3 + 0.6*floor(k/8)
  let dw[k] = 0
  let sw[k] = 0.7e-9
  let kw[k] = 1
  let c = cw[k]
  let flo[k] = fa0lo/rbhi^c*(1 + 0.2*floor(k/8))
  let k = k + 1
end
let sw[0] = 60e-9
let sw[8] = 35e-9
* ---- windows 16 to 20: the band of 2.0 GHz (set after window 15), vint up by 0.05 V a window
let k = 16
while k < 21
  let cw[k] = 0
  let lw[k] = 0.6
  let dw[k] = 0
  let sw[k] = 16e-9
  let flo[k] = 1.85e9
  let kw[k] = 1
  let k = k + 1
end
let sw[16] = 35e-9
let kw[16] = 0
let kw[18] = 3
let kw[20] = 2
let dw[20] = 0.1
* ---- window times: the settle and np_min + 1.5 periods of the low guess
let tw[0] = 0
let k = 0
while k < 21
  let tw[k+1] = tw[k] + sw[k] + (np_min + 1.5)/flo[k]
  let k = k + 1
end
let tsa = tw[16]
let tstop = tw[21]
let tmaxv = 1/(50*2.0e9)
* ---- the sources' pwl: (0, window 0's level), then at each later window's start its level, a 50 ps edge
let m = 0
let npass = 1 + gainsc
while m < npass
  let ka = 16*m
  let kb = 16 + 5*m
  let k = 0
  let pv0[0] = 0
  let pv0[1] = vddc*(cw[ka] - 2*floor(cw[ka]/2))
  let pv1[0] = 0
  let pv1[1] = vddc*(floor(cw[ka]/2) - 2*floor(cw[ka]/4))
  let pv2[0] = 0
  let pv2[1] = vddc*floor(cw[ka]/4)
  let pvi[0] = 0
  let pvi[1] = lw[ka]
  let pvd[0] = 0
  let pvd[1] = dw[ka]
  if m > 0
    * the resumed sources hold window 15's levels until window 16
    let c = cw[15]
    let pv0[1] = vddc*(c - 2*floor(c/2))
    let pv1[1] = vddc*(floor(c/2) - 2*floor(c/4))
    let pv2[1] = vddc*floor(c/4)
    let pvi[1] = lw[15]
    let pvd[1] = dw[15]
    let ka = 15
  end
  let j = 2
  let k = ka + 1
  while k < kb
    let c = cw[k-1]
    let pv0[j] = tw[k]
    let pv0[j+1] = vddc*(c - 2*floor(c/2))
    let pv1[j] = tw[k]
    let pv1[j+1] = vddc*(floor(c/2) - 2*floor(c/4))
    let pv2[j] = tw[k]
    let pv2[j+1] = vddc*floor(c/4)
    let pvi[j] = tw[k]
    let pvi[j+1] = lw[k-1]
    let pvd[j] = tw[k]
    let pvd[j+1] = dw[k-1]
    let c = cw[k]
    let pv0[j+2] = tw[k] + 50e-12
    let pv0[j+3] = vddc*(c - 2*floor(c/2))
    let pv1[j+2] = tw[k] + 50e-12
    let pv1[j+3] = vddc*(floor(c/2) - 2*floor(c/4))
    let pv2[j+2] = tw[k] + 50e-12
    let pv2[j+3] = vddc*floor(c/4)
    let pvi[j+2] = tw[k] + 50e-12
    let pvi[j+3] = lw[k]
    let pvd[j+2] = tw[k] + 50e-12
    let pvd[j+3] = dw[k]
    let j = j + 4
    let k = k + 1
  end
  * the last level held to the end
  let pv0[j] = 2*tstop
  let pv0[j+1] = pv0[j-1]
  let pv1[j] = 2*tstop
  let pv1[j+1] = pv1[j-1]
  let pv2[j] = 2*tstop
  let pv2[j+1] = pv2[j-1]
  let pvi[j] = 2*tstop
  let pvi[j+1] = pvi[j-1]
  let pvd[j] = 2*tstop
  let pvd[j+1] = pvd[j-1]
  let j = j + 2
  let q0 = pv0[0,j-1]
  let q1 = pv1[0,j-1]
  let q2 = pv2[0,j-1]
  let qi = pvi[0,j-1]
  let qd = pvd[0,j-1]
  if m eq 0
    reset
    alter @vb0[pwl] = q0
    alter @vb1[pwl] = q1
    alter @vb2[pwl] = q2
    alter @vint[pwl] = qi
    alter @vdv[pwl] = qd
    delete all
    stop when time = $&tsa
    tran $&tmaxv $&tstop 0 $&tmaxv
    let ka = 0
    let kb = 16
  else
    alter @vb0[pwl] = q0
    alter @vb1[pwl] = q1
    alter @vb2[pwl] = q2
    alter @vint[pwl] = qi
    alter @vdv[pwl] = qd
    resume
    let ka = 16
    let kb = 21
  end
  * ---- the windows' frequencies and power
  let k = ka
  while k < kb
    let a0 = tw[k] + sw[k]
    let b0 = tw[k+1]
    let ta = -1
    let t2 = -1
    let tl = -1
    meas tran ta when v(p0)=v(p5) rise=1 from=$&a0 to=$&b0 > /dev/null
    meas tran t2 when v(p0)=v(p5) rise=2 from=$&a0 to=$&b0 > /dev/null
    meas tran tl when v(p0)=v(p5) rise=last from=$&a0 to=$&b0 > /dev/null
    let ok[k] = 0
    let fw[k] = 0
    let pw[k] = 0
    if ta > 0
      if t2 > ta
        if tl > t2
          let np = floor((tl - ta)/(t2 - ta) + 0.5)
          if np >= 3
            let fw[k] = np/(tl - ta)
            let i25 = 1e3
            let i12 = 1e3
            meas tran i25 avg i(vm25) from=$&ta to=$&tl > /dev/null
            meas tran i12 avg i(vm12) from=$&ta to=$&tl > /dev/null
            * a current that stayed at its 1 kA sentinel was not measured
            if i25 < 1
              if i12 < 1
                let ok[k] = 1
                let pw[k] = (i25*vdd25c + i12*vddc)*1e3
              end
            end
          end
        end
      end
    end
    let c = cw[k]
    if k < 8
      let fa[c] = fw[k]
    end
    if k > 7
      if k < 16
        let fb[c] = fw[k]
      end
    end
    let k = k + 1
  end
  if m eq 0
    * ---- band 0's settling: its frequency over the periods of 50 to 55 ns against window 0's
    let ta = -1
    let t2 = -1
    let tl = -1
    meas tran ta when v(p0)=v(p5) rise=1 from=50e-9 to=55e-9 > /dev/null
    meas tran t2 when v(p0)=v(p5) rise=2 from=50e-9 to=55e-9 > /dev/null
    meas tran tl when v(p0)=v(p5) rise=last from=50e-9 to=55e-9 > /dev/null
    let drift = 100
    if ta > 0
      if t2 > ta
        if tl > t2
          let fd0 = floor((tl - ta)/(t2 - ta) + 0.5)/(tl - ta)
          if fw[0] > 0
            let drift = 100*(fd0/fw[0] - 1)
          end
        end
      end
    end
    * ---- the band of 2.0 GHz and its vint, from the lines through each band's two points
    let best = 1e3
    let band2g = -1
    let neard = 1e30
    let k = 0
    while k < 8
      if fa[k] <= 2e9
        if fb[k] >= 2e9
          let vx = 0.3 + 0.6*(2e9 - fa[k])/(fb[k] - fa[k])
          if abs(vx - 0.6) < best
            let best = abs(vx - 0.6)
            let band2g = k
            let v2g = vx
          end
        end
      end
      let fx = abs((fa[k] + fb[k])/2 - 2e9)
      if fx < neard
        let neard = fx
        let nearb = k
      end
      let k = k + 1
    end
    if band2g < 0
      echo "ring bench: no band holds 2.0 GHz over vint 0.30 .. 0.90 V; band $&nearb at 0.6 V instead"
      let band2g = nearb
      let v2g = 0.6
    end
    if v2g < 0.35
      let v2g = 0.35
    end
    if v2g > 0.85
      let v2g = 0.85
    end
    let k = 16
    while k < 21
      let cw[k] = band2g
      let lw[k] = v2g + 0.05*(k - 18)
      let k = k + 1
    end
    let lw[20] = v2g
  end
  let m = m + 1
end
destroy all
* without the gain windows, windows 16 to 20 are no points
if gainsc eq 0
  let k = 16
  while k < 21
    let kw[k] = 0
    let k = k + 1
  end
end
* ---- the points
let k = 0
while k < 21
  let c = cw[k]
  let wk = lw[k]
  let fx = fw[k]/1e9
  let pwk = pw[k]
  let dv = dw[k]
  if kw[k] > 0
    if ok[k] eq 0
      let nfail = nfail + 1
      echo "ring bench: window $&k, band $&c, vint $&wk V, vprop - vcm $&dv V: no whole periods to time"
      if kw[k] eq 1
        echo "$&c $&wk fail fail" >> $tabfile
      end
      if kw[k] eq 2
        echo "$&c $&v2g 0 fail" >> $propfile
        echo "$&c $&v2g $&dv fail" >> $propfile
      end
    else
      echo "window $&k: band $&c vint $&wk V, vprop - vcm $&dv V: $&fx GHz, $&pwk mW"
      if kw[k] eq 1
        echo "$&c $&wk $&fx $&pwk" >> $tabfile
      end
      if kw[k] eq 2
        * the sweep's vprop = vcm point: the mean of the v2g -+ 0.05 V points (windows 17 and 19)
        if ok[17] + ok[19] eq 2
          let fx0 = (fw[17] + fw[19])/2e9
          echo "$&c $&v2g 0 $&fx0" >> $propfile
        else
          echo "$&c $&v2g 0 fail" >> $propfile
        end
        echo "$&c $&v2g $&dv $&fx" >> $propfile
      end
    end
  end
  let k = k + 1
end
let bend = 1e3
if ok[17] + ok[18] + ok[19] eq 3
  let bend = (fw[18] - (fw[17] + fw[19])/2)/1e6
end
echo "ring_failed_points = $&nfail"
echo "ring_band_2g_run = $&band2g"
echo "ring_vint_2g_run_v = $&v2g"
echo "ring_settle_drift_pct = $&drift"
if gainsc > 0
  echo "ring_2g_bend_mhz = $&bend"
end
* the simulator's CPU time so far, as sim_cpu_s (benches/ngspice_cpu.sh), for the README's table of the benches' time
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
.end
