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
* Preset (.control, before the run): up to six tries of 17 ns, each the same circuit from t = 0 with the
* reference still off, so the pumps are idle. A try times the ring's p0 from 9 to 16.9 ns (after the bias has
* settled) and the divider's first output edge, released at trel. The first tries pick the band: the ring's
* bands are about 11% apart, so the band moves by the rounded log of f / f_goal over log 1.11. Then secant
* steps move vint until the ring is within 40 ppm of its goal. The goal is 2.0 GHz less a pull: with a start
* error dt0 (fb late), the ring is preset slower by pullps x dt0 (model/loop_design.py, preset_pull), the
* frequency that the integral pump adds while the start error is pulled in, so the error settles on the
* loop's fast modes and not on the slow pole near its zero. The reference's first edge is then placed
* 270 ps before the divider's first edge (start_err_ps), and the run starts from the last try's state.
* Timeline (reference edge k at td0 + k x 10 ns; td0 set by the preset, near 16 ns):
*   edges 0..39    settling from the preset vint and the 270 ps start error (the linear model of the loop,
*                  from that start on its fast modes, is within 8 ps at edge 40);
*   edges 40..49   the lock window (lock_err_ps);
*   edges 50..69   the reference 50 ps late (the phase step);
*   edges 70..77   missing: the reference is stopped, low, for the run's last 8 cycles; the run ends 5 ns after
*                  the place of edge 77.
* benches/loop_post.py reads loop_wave.txt and prints start_err_ps, lock_err_ps, step_err_ps, min_pulse_pct
* and power_mw, and draws loop_lock.png.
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
* reference: 10 ns period, 200 ps edges, first edge at td0 (set by the preset), 50 ps late from edge 50,
* stopped after edge 69; ron = 0 keeps it off (the preset's tries)
.param tref=10n tr=200p td0=16n dstep=50p ron=0
.param tstep={td0+49.5*tref} tcut={td0+69*tref+7n}
* the divider's release
.param trel=11.9n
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
.option method=trap
.option klu
.control
set num_threads=1
* --- preset: band, then the vint at which the ring runs at its goal, by short transients
let dt0 = 270e-12
let fgoal = 2e9*(1 + pullc*270)
let kguess = 9e8
let vnow = vint0c
let bnow = bandc
let vprev = 0
let fprev = 0
let tries = 0
let secants = 0
let ferr = 1
let tfb = 0
let fnow = 0
* the run's reference start and end: made here, in the plot that outlives the tries' destroy
let tdnew = 0
let tend = 0
while tries < 6
  alterparam vint0 = $&vnow
  alterparam band = $&bnow
  reset
  save v(xdut.p0) v(xdut.p5) v(fb)
  tran 10p 17n 0 10p
  meas tran ta when v(xdut.p0)=v(xdut.p5) rise=1 from=9n
  meas tran tb when v(xdut.p0)=v(xdut.p5) rise=16 from=9n
  meas tran tfb0 when v(fb)=0.6 rise=1
  let fnow = 15/(tb - ta)
  let tfb = tfb0
  let ferr = (fnow - fgoal)/fgoal
  echo preset try $&tries: band $&bnow, vint0 $&vnow V, ring $&fnow Hz, divider edge $&tfb0 s
  let tries = tries + 1
  if abs(ferr) < 4e-5
    break
  end
  let bstep = floor(ln(fnow/fgoal)/ln(1.11) + 0.5)
  if abs(bstep) >= 1 and secants = 0
    let bnow = bnow + bstep
    if bnow > 7
      let bnow = 7
    end
    if bnow < 0
      let bnow = 0
    end
    let vnow = vint0c
    destroy all
    continue
  end
  if secants > 0
    let kguess = (fnow - fprev)/(vnow - vprev)
  end
  let vprev = vnow
  let fprev = fnow
  let vnow = vnow + (fgoal - fnow)/kguess
  let secants = secants + 1
  if vnow > 0.9 or vnow < 0.3
    echo preset vint $&vnow V lies outside the pump's range 0.3 to 0.9 V
    quit 1
  end
  destroy all
end
if abs(ferr) >= 4e-5
  echo preset did not converge
  quit 1
end
let tdnew = tfb - dt0 - 100e-12
echo "vint_preset_v = $&vnow"
echo "band_preset = $&bnow"
echo "ring_preset_ghz = $&fnow"
destroy all
* --- the run
alterparam td0 = $&tdnew
alterparam ron = 1
reset
save v(xdut.ref) v(fb) v(xdut.vint) v(xdut.vprop) v(xdut.vcm) v(vdd25) v(vdd12) i(vd25) i(vd12)
+ v(ck0p) v(ck0n) v(ck1p) v(ck1n) v(ck2p) v(ck2n) v(ck3p) v(ck3n) v(ck4p) v(ck4n)
+ v(ck5p) v(ck5n) v(ck6p) v(ck6n) v(ck7p) v(ck7n) v(ck8p) v(ck8n) v(ck9p) v(ck9n)
let tend = tdnew + 77*10e-9 + 5e-9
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
