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
* Settling after power-up. Every npn13G2 heats itself with a thermal time constant of about 5 ns (the kit's
* rth x cth, the same for every Nx), so the bias and the ring drift for about 25 ns after the ramp; the ring's
* replica loop rings for its first 10 ns; vprop relaxes to vcm over rp x cp (19 ns). The divider is released
* at trel = 30 ns, its first output edge comes 2.2 to 3.9 ns later, and the reference's first edge just before.
* Preset (.control, before the run):
*   Tries (36 ns each, the same circuit and time steps as the run up to its first reference edge): with the
*     reference still off, so that the pumps are idle, the ring's frequency over 24 to 33 ns (whole periods
*     from the first rising crossing of p0 - p5), mostly before the divider's first edge reaches the PFD
*     (after it, with no reference, dn stays on). That edge comes 2.2 to 3.9 ns after the release (the divider's
*     phase at release); at 2.2 ns (seen at slow and fast) the window's last 0.8 ns see vprop pulled down, and
*     the vprop correction below takes that out to first order (the pull acts through vprop alone); then one reference edge at 34.5 ns, after the divider's edge, for the reference buffer's delay,
*     which the placement of the run's first edge needs. The reading is corrected for vprop - vcm over the same
*     window (still relaxing from the ramp; in lock its mean is the pumps' leak over rp, about zero):
*     f - K_prop (vprop - vcm), K_prop taken as 0.34 K_int, their ratio in the ring bench, and K_int the
*     secant's slope of the uncorrected readings (vprop - vcm is the same in every try to 0.1 mV, so the
*     correction moves only with the slope). While the ring is half a band or more off its goal (bands are
*     about 11% apart), the band moves by the rounded log of f / f_goal over log 1.11 (never back the way it
*     came: a goal midway between two bands would swing between them), and the next vint is the first one
*     moved by what is left of the error after the band's 11% a step, over K_int;
*     then secant steps in vint until the corrected frequency is within 100 ppm of the goal. A
*     vint outside the pump's range 0.3 to 0.9 V moves the band one step and starts the secant again.
*   The goal is 2.0 GHz less a pull: with a start error dt0 (fb late), the ring is preset slower by pullps x dt0
*   (model/loop_design.py, preset_pull), the frequency that the integral pump adds while the start error is
*   pulled in, so the error settles on the loop's fast modes and not on the slow pole near its zero.
*   The reference's first edge is then placed so that it reaches the PFD dt0 = 290 ps before the divider's first
*   edge (start_err_ps): its source edge starts 100 ps (half its edge) plus the buffer's delay before that.
* Timeline (reference edge k at td0 + k x 10 ns; td0 set by the preset, near 33 ns):
*   edges 0..29    settling from the preset vint and the start error (the linear model of the loop, from that
*                  start on its fast modes, is within 15 ps at edge 30, and 1e-4 of preset error adds about
*                  8 ps); 30 and not 40 cycles, to keep the run inside CI's time;
*   edges 30..39   the lock window (lock_err_ps);
*   edges 40..59   the reference 50 ps late (the phase step);
*   edges 60..67   missing: the reference is stopped, low, for the run's last 8 cycles; the run ends 5 ns after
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
* band b2 b1 b0 (the preset's first guess; the preset moves it) and the preset integral voltage
.param band=4 vint0=0.60
.param band2={floor(band/4)} band1={floor(band/2)-2*floor(band/4)} band0={band-2*floor(band/2)}
* proportional pump trim pc = 8 (nominal)
.param pc3v={vdd} pc2v=0 pc1v=0 pc0v=0
* reference: 10 ns period, 200 ps edges, first edge at td0 (set by the preset), 50 ps late from edge 40,
* stopped after edge 59; ron = 0 keeps it off until the tries turn it on
.param tref=10n tr=200p td0=33n dstep=50p ron=0
.param tstep={td0+39.5*tref} tcut={td0+59*tref+7n}
* the divider's release
.param trel=30n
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
Vtap tap 0 0
Voen oen 0 {vdd}
Vrst rstb 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
*---- DUT
Xdut ref_in ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n ck4p ck4n ck5p ck5n ck6p ck6n ck7p ck7n ck8p ck8n ck9p ck9n
+ fb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 bias_en b0 b1 b2 pc0 pc1 pc2 pc3 hold force tap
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
.csparam pullc={pullps}
.csparam vddc={vdd}
.option method=trap
.option klu
.control
set num_threads=1
* the preset's state: made before the tries, in the plot that outlives their destroy
let dt0 = 290e-12
let vhalf = vddc/2
let fgoal = 2e9*(1 + pullc*290)
let rkp = 0.34
let kguess = 1e9
let vnow = vint0c
let bnow = bandc
let vprev = 0
let fprev = 0
let tries = 0
let secants = 0
let bdir = 0
let ferr = 1
let tfb = 0
let fnow = 0
let fcor = 0
let dvp = 0
let dref = 0
let tdnew = 0
let tend = 0
alterparam ron = 1
* --- vint tries
while tries < 7
  alterparam vint0 = $&vnow
  alterparam band = $&bnow
  alterparam td0 = 34.5e-9
  reset
  save v(xdut.p0) v(xdut.p5) v(fb) v(xdut.vprop) v(xdut.vcm) v(ref_in) v(xdut.ref)
  tran 10p 36n 0 10p
  meas tran ta when v(xdut.p0)=v(xdut.p5) rise=1 from=24n
  meas tran t2 when v(xdut.p0)=v(xdut.p5) rise=2 from=24n
  meas tran tl when v(xdut.p0)=v(xdut.p5) rise=last from=24n to=33n
  meas tran tfb0 when v(fb)=$&vhalf rise=1
  meas tran tri when v(ref_in)=$&vhalf rise=1 from=34n
  meas tran tro when v(xdut.ref)=$&vhalf rise=1 from=34n
  let dref = tro - tri
  let dv = v(xdut.vprop) - v(xdut.vcm)
  meas tran dvm avg dv from=$&ta to=$&tl
  let nper = floor((tl - ta)/(t2 - ta) + 0.5)
  let fnow = nper/(tl - ta)
  let dvp = dvm
  let tfb = tfb0
  if secants > 0
    let kguess = (fnow - fprev)/(vnow - vprev)
  end
  let fcor = fnow - rkp*kguess*dvm
  let ferr = (fcor - fgoal)/fgoal
  echo preset try $&tries: band $&bnow, vint0 $&vnow V, ring $&fnow Hz, vprop-vcm $&dvp V, corrected $&fcor Hz, divider edge $&tfb0 s, reference buffer $&dref s
  let tries = tries + 1
  if abs(ferr) < 1e-4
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
    let vnow = vint0c + (fgoal - fcor*exp(-bs*ln(1.11)))/kguess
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
    let vnow = vint0c
    let secants = 0
    let kguess = 1e9
  end
  destroy all
end
if abs(ferr) >= 1e-4
  echo preset did not converge
  quit 1
end
let tdnew = tfb - dt0 - dref - 100e-12
echo "vint_preset_v = $&vnow"
echo "band_preset = $&bnow"
let fcg = fcor/1e9
echo "ring_preset_ghz = $&fcg"
echo "preset_tries = $&tries"
echo "preset_fb_s = $&tfb"
destroy all
* --- the run
alterparam td0 = $&tdnew
alterparam ron = 1
reset
save v(xdut.ref) v(fb) v(xdut.vint) v(xdut.vprop) v(xdut.vcm) v(vdd25) v(vdd12) i(vd25) i(vd12)
+ v(ck0p) v(ck0n) v(ck1p) v(ck1n) v(ck2p) v(ck2n) v(ck3p) v(ck3n) v(ck4p) v(ck4n)
+ v(ck5p) v(ck5n) v(ck6p) v(ck6n) v(ck7p) v(ck7n) v(ck8p) v(ck8n) v(ck9p) v(ck9n)
let tend = tdnew + 67*10e-9 + 5e-9
tran 10p $&tend 0 10p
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
