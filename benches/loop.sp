* loop: the whole opphase loop on transistors, from preset codes and an integral voltage with a phase error,
* settling, holding lock, a 50 ps reference phase step, and the reference stopped for the run's last 8 cycles
*
* Every block is the transistor subcircuit of blocks/ (the top blocks/opphase.sp); the only ideal elements are
* the supplies, the reference source behind its 50 Ohm, and the preset logic levels.
* Preset integral voltage: before the run, up to four short transients (18 ns, the divider held in reset and no
* reference edge yet, so the pumps are idle) time the ring's p0 at the preset vint and move vint0 by a secant
* step until the ring runs within 0.02% of 2.0 GHz: a frequency error left in the preset would be integrated
* out over the loop's zero (0.7 us) and outlast the run. The run itself then starts from that vint.
* Timeline (reference edge k at 20 ns + k x 10 ns, its 50% point 100 ps later):
*   edges 0..99    settling from the preset vint and the start error set by the divider's release;
*   edges 100..109 the lock window (lock_err_ps);
*   edges 110..129 the reference 50 ps late (the phase step);
*   edges 130..137 missing: the reference is stopped, low, for the run's last 8 cycles; the run ends 5 ns after
*                  the place of edge 137.
* benches/loop_post.py reads loop_wave.txt and prints start_err_ps, lock_err_ps, min_pulse_pct, power_mw.
*---- models
* supplied by signoff: the kit's models at the corner and the cells; the top is a parent, included here
.include $ROOT/blocks/opphase.sp
*---- parameters
* band and preset integral voltage: the band holding 2.0 GHz at typ, and its vint, from the ring bench
.param band2=0 band1=1 band0=1 vint0=0.60
* proportional pump trim pc = 8 (nominal)
.param pc3v={vdd} pc2v=0 pc1v=0 pc0v=0
* reference: 10 ns period, 200 ps edges, first edge at 20 ns, 50 ps late from edge 110, stopped after edge 129
.param tref=10n tr=200p td0=20n dstep=50p tstep={td0+109.5*tref} tcut={td0+129*tref+7n}
* the divider's release: sets the phase error of the first edges (start_err_ps)
.param trel=19.0n
.func refph(t) {t - td0 - dstep*u(t - tstep)}
.func wrapref(x) {x - tref*floor(x/tref)}
.func trapz(x) {min(max(x/tr, 0), 1) - min(max((x - tref/2)/tr, 0), 1)}
*---- stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
* the reference: an ideal source behind 50 Ohm with 100 fF of pad and wire
Bref refsrc 0 V = {vdd}*u(tcut - time)*u(refph(time))*trapz(wrapref(refph(time)))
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
.ic v(xdut.vint)={vint0}
.csparam vint0c={vint0}
.option method=trap
.control
set num_threads=1
* --- preset: the vint at which the ring runs at 2.0 GHz, by secant steps on short transients
let fgoal = 2e9
let kguess = 8e8
let vnow = 0
let vprev = 0
let fprev = 0
let vnow = vint0c
let tries = 0
let ferr = 1
while tries < 4
  alterparam vint0 = $&vnow
  reset
  tran 10p 18n 0 10p
  meas tran ta when v(xdut.p0)=v(xdut.p5) rise=4
  meas tran tb when v(xdut.p0)=v(xdut.p5) rise=24
  let fnow = 20/(tb - ta)
  let ferr = (fnow - fgoal)/fgoal
  echo preset try $&tries: vint0 $&vnow V, ring $&fnow Hz
  if abs(ferr) < 2e-4
    break
  end
  if tries > 0
    let kguess = (fnow - fprev)/(vnow - vprev)
  end
  let vprev = vnow
  let fprev = fnow
  let vnow = vnow + (fgoal - fnow)/kguess
  let tries = tries + 1
end
if abs(ferr) >= 2e-4
  echo preset did not converge
  quit 1
end
echo "vint_preset_v = $&vnow"
destroy all
* --- the run
save v(xdut.ref) v(fb) v(xdut.vint) v(xdut.vprop) v(xdut.vcm) v(vdd25) v(vdd12) i(vd25) i(vd12)
+ v(ck0p) v(ck0n) v(ck1p) v(ck1n) v(ck2p) v(ck2n) v(ck3p) v(ck3n) v(ck4p) v(ck4n)
+ v(ck5p) v(ck5n) v(ck6p) v(ck6n) v(ck7p) v(ck7n) v(ck8p) v(ck8n) v(ck9p) v(ck9n)
tran 10p 1.395u 0 10p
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
