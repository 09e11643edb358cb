* loop: the whole opphase loop on transistors, from preset codes and an integral voltage with a phase error,
* settling, holding lock, a 50 ps reference phase step, and the reference stopped for the run's last 8 cycles
*
* Every block is the transistor subcircuit of blocks/ (the top blocks/opphase.sp); the only ideal elements are
* the supplies, the reference source behind its 50 Ohm, and the preset logic levels.
* Start. The top's operating point does not converge (dozens of CML latches and the PFD's flip-flops sit at
* balanced points; see the design-failure notes), so every run starts with both supplies ramped from 0 V in
* 1 ns, the divider held in reset and the reference low. Preset voltages (.ic, released at t = 0): vint at
* the preset, vcm and vprop at vdd/2 (where the bias holds vcm), the pumps' replica amplifiers' outputs near
* their operating points, and the PFD's flip-flops idle (up and dn off).
* Settling after power-up. The ring's frequency drifts down for some 60 ns after the ramp (open-loop runs of
* this circuit at typ, band 4, vint 0.60 V, the ring timed over 8 ns windows: 2042.4 MHz at 24 ns, 2038.1 at
* 40, 2036.3 at 64, 2035.8 at 88): vprop - vcm relaxes from the ramp's kick over rp x cp (19 ns), and the HBTs'
* self-heating moves it with a time constant of about 13 ns (a run with the kit's selft = 0 left only the
* vprop part); the replica loop's ringing is over by 10 ns. So the divider is held in reset and the reference
* off (the pumps idle, vint holding its preset) until trel = 82 ns, and the ring is timed over 72 to 81 ns,
* where about 1e-4 of the drift is left. The divider's first output edge comes 2.5 to 4.2 ns after the release,
* and the reference's first edge just before it (see the start). Timing the ring over 24 to 33 ns, with the
* divider released at 30 ns, read it about 0.15% fast, and the loop settled on its slow mode
* (docs/failures/loop-typ-preset-drift.md).
* Preset: a verified table. The band, vint and the reference's first edge at each corner are parameters (the
*   preset found by this deck's tries, which it prints); the run starts from them and checks them from its own
*   first 82 ns, which are a try: the ring over 72 to 81 ns within 30 ppm of the goal, and the start error at
*   the PFD within 5 ps of 290 ps. If either misses (the circuit has changed since the table was written), the
*   deck prints what it read, runs the tries, prints the new table, and runs again from the tries' preset; the
*   figures are that second run's. The run at each corner is then one of 0.76 us, not tries and a run.
*   Try (93 ns): the run up to its first edges: at a band and vint, the ring timed over 72 to 81 ns (whole
*     periods from the first rising crossing of p0 - p5), corrected for vprop - vcm over the same window (about
*     1 mV there; in lock its mean is the pumps' leak over rp, about zero): f - K_prop (vprop - vcm), K_prop
*     taken as 0.34 K_int (kprop/kint of the loop's design values, 0.347), and K_int the secant's slope of the
*     uncorrected readings (the corner's value kint0 until there are two); then the divider's first edge
*     after the release, and one reference edge at 92.5 ns, after it, for the reference buffer's delay.
*     The first try is at the table's band and vint; while the ring is half a band or more off its goal (bands
*     are about 11% apart), the band moves by the rounded log of f / f_goal over log 1.11 (never back the way it
*     came: a goal midway between two bands would swing between them), and the next vint is the first one moved
*     by what is left of the error after the band's 11% a step, over K_int; then secant steps in vint until the
*     corrected frequency is within 30 ppm of the goal (1e-4 would cost up to 8 ps in the lock window; 3e-5
*     about 2 ps). A vint outside the pump's range 0.3 to 0.9 V moves the band one step and starts the secant
*     again. The tries and the run have the same circuit, stimulus and time steps up to the reference's first
*     edge, so the run's first fb edge falls where the last try put it.
*   The goal is 2.0 GHz less a pull: with a start error dt0 (fb late), the ring is preset slower by pullps x dt0
*   (benches/loop_values.inc, from model/loop_design.py's preset_aim), the offset that gives the least largest
*   error over the lock window in the loop's linear model (about 6 ps from 290 ps with the design values; 1e-5
*   of preset error adds about 0.8 ps). A start with no share in the slow pole near the zero (preset_pull, the
*   aim before) still carried 23 ps at edge 30 in the same model: the fast modes take about 100 ns each e-fold.
*   The reference's first edge is placed so that it reaches the PFD dt0 = 290 ps before the divider's first
*   edge (start_err_ps): its source edge starts before that by the buffer's delay and the time from the
*   source's start to ref_in's half-supply crossing (half the 200 ps edge and the 50 Ohm into 100 fF), both
*   read in the try.
* Timeline (reference edge k at td0 + k x 10 ns; td0 from the table, near 84 ns):
*   edges 0..29    settling from the preset vint and the start error (30 cycles: the preset's aim is for the
*                  window after them);
*   edges 30..39   the lock window (lock_err_ps);
*   edges 40..59   the reference 50 ps late (the phase step);
*   edges 60..67   missing: the reference is stopped, low, for the run's last 8 cycles; the run ends 1 ns after
*                  the place of edge 67.
* benches/loop_post.py reads loop_wave.txt and prints start_err_ps, lock_err_ps, step_err_ps, min_pulse_pct
* and power_mw (min_pulse_pct from the reference's first edge on: the outputs' pulses before it belong to the
* power-up), and draws loop_lock.png.
*---- models
* supplied by signoff: the kit's models at the corner and the cells; the top is a parent, included here;
* the loop's design values (the preset pull)
.include $ROOT/blocks/opphase.sp
.include $ROOT/benches/loop_values.inc
*---- parameters
* the preset table (see the header): band b2 b1 b0, the integral voltage and the reference's first source edge
* at each corner's supply, and K_int there (Hz/V, the tries' secant slope), from this deck's tries at typ, slow
* and fast (2026-12-19; td0 from their fb edges and buffer delays, with 105.3 ps from the source's start to
* ref_in's crossing, what the runs before read, for the tries then took 100 ps; the tries as they are now
* printed the same td0 at typ)
.param band={vdd < 1.17 ? 3 : (vdd < 1.23 ? 4 : 6)}
.param vint0={vdd < 1.17 ? 0.725206 : (vdd < 1.23 ? 0.56355 : 0.582826)}
.param td0={vdd < 1.17 ? 83.9686e-9 : (vdd < 1.23 ? 84.9788e-9 : 85.6366e-9)}
.param kint0={vdd < 1.17 ? 0.953e9 : (vdd < 1.23 ? 1.0e9 : 0.96e9)}
.param band2={floor(band/4)} band1={floor(band/2)-2*floor(band/4)} band0={band-2*floor(band/2)}
* proportional pump trim pc = 8 (nominal)
.param pc3v={vdd} pc2v=0 pc1v=0 pc0v=0
* reference: 10 ns period, 200 ps edges, first edge at td0 (the table's), 50 ps late from edge 40, stopped
* after edge 59
.param tref=10n tr=200p dstep=50p ron=1
.param tstep={td0+39.5*tref} tcut={td0+59*tref+7n}
* the divider's release, after the ring has settled from the ramp
.param trel=82n
* the pumps' replica amplifiers' outputs at each corner's supply (op of bias and pumps at typ, slow, fast)
.param vbnp={vdd < 1.17 ? 0.412 : (vdd < 1.23 ? 0.398 : 0.370)}
.param vbni={vdd < 1.17 ? 0.400 : (vdd < 1.23 ? 0.393 : 0.372)}
.func refph(t) {t - td0 - dstep*u(t - tstep)}
.func wrapref(x) {x - tref*floor(x/tref)}
.func trapz(x) {min(max(x/tr, 0), 1) - min(max((x - tref/2)/tr, 0), 1)}
*---- stimulus
Vd25 vdd25 0 pwl(0 0 1n {vdd25})
Vd12 vdd12 0 pwl(0 0 1n {vdd})
* the reference: an ideal source behind 50 Ohm with 100 fF of pad and wire
Bref refsrc 0 V = {ron*vdd}*u(tcut - time)*u(refph(time))*trapz(wrapref(refph(time)))
Rref refsrc ref_in 50
Cpad ref_in 0 100f
* preset logic levels
Ven  bias_en 0 {vdd}
Vb2  b2 0 {band2*vdd}
Vb1  b1 0 {band1*vdd}
Vb0  b0 0 {band0*vdd}
Vpc3 pc3 0 {pc3v}
Vpc2 pc2 0 {pc2v}
Vpc1 pc1 0 {pc1v}
Vpc0 pc0 0 {pc0v}
Vhold hold 0 0
Vforce force 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
Voen oen 0 {vdd}
Vrst rstb 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
*---- DUT
Xdut ref_in ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n ck4p ck4n ck5p ck5n ck6p ck6n ck7p ck7n ck8p ck8n ck9p ck9n
+ fb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 bias_en b0 b1 b2 pc0 pc1 pc2 pc3 hold force tap0 tap1 tap2 tap3
+ oen oen oen oen oen oen oen oen oen oen rstb vdd25 vdd12 0 opphase
*---- loads
* each output pair drives its lane's clock input, 50 fF a side (cap_cmim 5.72 um square), plus 30 fF of wire
XCl0p ck0p 0 cap_cmim w=5.72u l=5.72u
XCl0n ck0n 0 cap_cmim w=5.72u l=5.72u
XCl1p ck1p 0 cap_cmim w=5.72u l=5.72u
XCl1n ck1n 0 cap_cmim w=5.72u l=5.72u
XCl2p ck2p 0 cap_cmim w=5.72u l=5.72u
XCl2n ck2n 0 cap_cmim w=5.72u l=5.72u
XCl3p ck3p 0 cap_cmim w=5.72u l=5.72u
XCl3n ck3n 0 cap_cmim w=5.72u l=5.72u
XCl4p ck4p 0 cap_cmim w=5.72u l=5.72u
XCl4n ck4n 0 cap_cmim w=5.72u l=5.72u
XCl5p ck5p 0 cap_cmim w=5.72u l=5.72u
XCl5n ck5n 0 cap_cmim w=5.72u l=5.72u
XCl6p ck6p 0 cap_cmim w=5.72u l=5.72u
XCl6n ck6n 0 cap_cmim w=5.72u l=5.72u
XCl7p ck7p 0 cap_cmim w=5.72u l=5.72u
XCl7n ck7n 0 cap_cmim w=5.72u l=5.72u
XCl8p ck8p 0 cap_cmim w=5.72u l=5.72u
XCl8n ck8n 0 cap_cmim w=5.72u l=5.72u
XCl9p ck9p 0 cap_cmim w=5.72u l=5.72u
XCl9n ck9n 0 cap_cmim w=5.72u l=5.72u
Cw0p ck0p 0 30f
Cw0n ck0n 0 30f
Cw1p ck1p 0 30f
Cw1n ck1n 0 30f
Cw2p ck2p 0 30f
Cw2n ck2n 0 30f
Cw3p ck3p 0 30f
Cw3n ck3n 0 30f
Cw4p ck4p 0 30f
Cw4n ck4n 0 30f
Cw5p ck5p 0 30f
Cw5n ck5n 0 30f
Cw6p ck6p 0 30f
Cw6n ck6n 0 30f
Cw7p ck7p 0 30f
Cw7n ck7n 0 30f
Cw8p ck8p 0 30f
Cw8n ck8n 0 30f
Cw9p ck9p 0 30f
Cw9n ck9n 0 30f
* the logic's inputs: fb (its clock) and q0..q9, each a standard-cell-sized inverter input plus 10 fF of wire
.subckt logic_in a vdd vss
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw a vss 10f
.ends logic_in
Xlfb fb vdd12 0 logic_in
Xlq0 q0 vdd12 0 logic_in
Xlq1 q1 vdd12 0 logic_in
Xlq2 q2 vdd12 0 logic_in
Xlq3 q3 vdd12 0 logic_in
Xlq4 q4 vdd12 0 logic_in
Xlq5 q5 vdd12 0 logic_in
Xlq6 q6 vdd12 0 logic_in
Xlq7 q7 vdd12 0 logic_in
Xlq8 q8 vdd12 0 logic_in
Xlq9 q9 vdd12 0 logic_in
*---- measures
.ic v(xdut.vint)={vint0} v(xdut.vcm)={vdd/2} v(xdut.vprop)={vdd/2}
.ic v(xdut.xcpp.vbn)={vbnp} v(xdut.xcpi.vbn)={vbni} v(xdut.xcpi.dum)={vint0}
.ic v(xdut.xpfd.uy)={vdd} v(xdut.xpfd.dy)={vdd} v(xdut.xpfd.uq)=0 v(xdut.xpfd.dq)=0
.csparam vint0c={vint0}
.csparam bandc={band}
.csparam kint0c={kint0}
.csparam td0c={td0}
.csparam pullc={pullps}
.csparam vddc={vdd}
.option method=trap
.option klu
.control
set num_threads=1
* the preset's state: made before the runs, in the plot that outlives their destroy
let dt0 = 290e-12
let vhalf = vddc/2
let fgoal = 2e9*(1 + pullc*290)
let rkp = 0.34
let kguess = kint0c
let vnow = vint0c
let bnow = bandc
let tdnow = td0c
let vprev = 0
let fprev = 0
let tries = 0
let secants = 0
let bdir = 0
let ferr = 1
let fnow = 0
let fcor = 0
let dref = 0
let dsrc = 0
let tfb = 0
let start = 0
let fcg = 0
let runs = 0
let tend = 0
let stale = 1
while runs < 2
  * --- the run, from the table's preset (or, the second time, the tries')
  alterparam vint0 = $&vnow
  alterparam band = $&bnow
  alterparam td0 = $&tdnow
  reset
  save v(xdut.ref) v(fb) v(xdut.vint) v(xdut.vprop) v(xdut.vcm) v(vdd25) v(vdd12) i(vd25) i(vd12)
  + v(ck0p) v(ck0n) v(ck1p) v(ck1n) v(ck2p) v(ck2n) v(ck3p) v(ck3n) v(ck4p) v(ck4n)
  + v(ck5p) v(ck5n) v(ck6p) v(ck6n) v(ck7p) v(ck7n) v(ck8p) v(ck8n) v(ck9p) v(ck9n) v(xdut.p0) v(xdut.p5)
  let tend = tdnow + 67*10e-9 + 1e-9
  tran 10p $&tend 0 10p
  let runs = runs + 1
  * --- its first 82 ns are a try: the ring over 72 to 81 ns and the start error at the PFD
  meas tran ta when v(xdut.p0)=v(xdut.p5) rise=1 from=72n
  meas tran t2 when v(xdut.p0)=v(xdut.p5) rise=2 from=72n
  meas tran tl when v(xdut.p0)=v(xdut.p5) rise=last from=72n to=81n
  let dv = v(xdut.vprop) - v(xdut.vcm)
  meas tran dvm avg dv from=$&ta to=$&tl
  meas tran tfbr when v(fb)=$&vhalf rise=1
  meas tran trr when v(xdut.ref)=$&vhalf rise=1
  let nper = floor((tl - ta)/(t2 - ta) + 0.5)
  let fnow = nper/(tl - ta)
  let fcor = fnow - rkp*kguess*dvm
  let ferr = (fcor - fgoal)/fgoal
  let start = tfbr - trr
  echo preset check: band $&bnow, vint0 $&vnow V, ring $&fnow Hz, vprop-vcm $&dvm V, corrected $&fcor Hz (goal $&fgoal Hz), start error $&start s
  if abs(ferr) < 3e-5 and abs(start - dt0) < 5e-12
    let stale = 0
    break
  end
  if runs > 1
    echo the run from the tries' preset missed its own check
    quit 1
  end
  echo preset table stale: the run missed its check, the tries follow
  destroy all
  * --- tries: the run's first 93 ns, with one reference edge at 92.5 ns
  let tries = 0
  let secants = 0
  let bdir = 0
  let kguess = kint0c
  let vint0t = vnow
  while tries < 7
    alterparam vint0 = $&vnow
    alterparam band = $&bnow
    alterparam td0 = 92.5e-9
    reset
    save v(xdut.p0) v(xdut.p5) v(xdut.vprop) v(xdut.vcm) v(fb) v(ref_in) v(xdut.ref)
    tran 10p 93n 0 10p
    meas tran ta when v(xdut.p0)=v(xdut.p5) rise=1 from=72n
    meas tran t2 when v(xdut.p0)=v(xdut.p5) rise=2 from=72n
    meas tran tl when v(xdut.p0)=v(xdut.p5) rise=last from=72n to=81n
    let dv = v(xdut.vprop) - v(xdut.vcm)
    meas tran dvm avg dv from=$&ta to=$&tl
    meas tran tfb0 when v(fb)=$&vhalf rise=1
    meas tran tri when v(ref_in)=$&vhalf rise=1 from=92n
    meas tran tro when v(xdut.ref)=$&vhalf rise=1 from=92n
    let dref = tro - tri
    let dsrc = tri - 92.5e-9
    let tfb = tfb0
    let nper = floor((tl - ta)/(t2 - ta) + 0.5)
    let fnow = nper/(tl - ta)
    if secants > 0
      let kguess = (fnow - fprev)/(vnow - vprev)
    end
    let fcor = fnow - rkp*kguess*dvm
    let ferr = (fcor - fgoal)/fgoal
    echo preset try $&tries: band $&bnow, vint0 $&vnow V, ring $&fnow Hz, vprop-vcm $&dvm V, corrected $&fcor Hz, divider edge $&tfb0 s, reference buffer $&dref s
    let tries = tries + 1
    if abs(ferr) < 3e-5
      break
    end
    let xb = ln(fcor/fgoal)/ln(1.11)
    let bs = floor(xb + 0.5)
    if abs(xb) >= 0.5 and secants = 0 and bdir*bs >= 0
      let bdir = bs
      let bnow = bnow + bs
      if bnow > 7
        let bnow = 7
      end
      if bnow < 0
        let bnow = 0
      end
      let vnow = vint0t + (fgoal - fcor*exp(-bs*ln(1.11)))/kguess
      if vnow > 0.9
        let vnow = 0.9
      end
      if vnow < 0.3
        let vnow = 0.3
      end
      destroy all
      continue
    end
    let vprev = vnow
    let fprev = fnow
    let vnow = vnow + (fgoal - fcor)/kguess
    let secants = secants + 1
    if vnow > 0.9 or vnow < 0.3
      if vnow > 0.9
        let bnow = bnow - 1
      else
        let bnow = bnow + 1
      end
      echo preset vint $&vnow V lies outside the pump's range 0.3 to 0.9 V: band $&bnow
      if bnow > 7 or bnow < 0
        quit 1
      end
      let vnow = vint0t
      let secants = 0
      let kguess = kint0c
    end
    destroy all
  end
  if abs(ferr) >= 3e-5
    echo preset did not converge
    quit 1
  end
  let tdnow = tfb - dt0 - dref - dsrc
  echo preset table for this corner: band $&bnow, vint0 $&vnow, td0 $&tdnow, kint0 $&kguess
  destroy all
end
let fcg = fcor/1e9
echo "vint_preset_v = $&vnow"
echo "band_preset = $&bnow"
echo "ring_preset_ghz = $&fcg"
echo "preset_tries = $&tries"
echo "preset_stale = $&stale"
let ref = v(xdut.ref)
let vint = v(xdut.vint)
let vprop = v(xdut.vprop)
let vcm = v(xdut.vcm)
let p25 = -v(vdd25)*i(vd25)
let p12 = -v(vdd12)*i(vd12)
let d0 = v(ck0p)-v(ck0n)
let d1 = v(ck1p)-v(ck1n)
let d2 = v(ck2p)-v(ck2n)
let d3 = v(ck3p)-v(ck3n)
let d4 = v(ck4p)-v(ck4n)
let d5 = v(ck5p)-v(ck5n)
let d6 = v(ck6p)-v(ck6n)
let d7 = v(ck7p)-v(ck7n)
let d8 = v(ck8p)-v(ck8n)
let d9 = v(ck9p)-v(ck9n)
let fbv = v(fb)
set wr_singlescale
set wr_vecnames
wrdata loop_wave.txt ref fbv vint vprop vcm p25 p12 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
.endc
.end
