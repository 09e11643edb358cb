* buf: cml_buf from a CML stand-in for the ring, loaded by a lane's clock input; retimed enable, pulses, swing, duty, power
*
* The stand-in is an npn13G2 pair with rppd loads (an npn13G2v tail of 4 units, 1.0 kOhm: 0.4 V single-ended, as
* the ring gives) fed by a sine behind 50 Ohm that switches it fully; the buffer loads it as the ring sees it (one
* npn13G2 pair) and drives the lane's clock input, 50 fF a side (the 30 fF a side of wire is in the cell).
* Duty runs: 1.7, 2.0 and 3.0 GHz, en rises at 2 ns and stays high; duty cycle of outp-outn, single-ended swing
* and power from 4 ns on. Toggle runs: 2.0 and 3.0 GHz, en (a 1.2 V logic level with 50 ps edges) toggles 16
* times, every 4 1/16 periods, so its edges fall at 16 phases of the clock, 8 a direction. Every output pulse
* between zero crossings of outp-outn is measured: min_pulse_pct is the narrowest high or low pulse as a share
* of the period (held lows, longer than 1.5 periods, are not pulses), min_peak_pct the smallest peak of a pulse
* as a share of the steady amplitude, held_margin_mv the least distance of outp-outn below zero while held.
* Pulses are counted from 1 ns on.
* The ring-side load: load_inp_ff and load_inn_ff, the charge into each input over a rising half-cycle of it at
* 2 GHz (trough to peak, from 4 ns), over that half-cycle's swing. Breakdown: vce_NAME_v, each HBT's largest
* collector-emitter voltage over the toggle runs; vce_max_v the largest of the npn13G2, vce_hv_max_v of the
* npn13G2v. Saturation: vbc_NAME_v, each HBT's largest base-collector voltage over the toggle runs (positive:
* the junction forward; the cell's header gives the model's forward-active range).
* Run time: 270 s at typical, 318 s at slow, 289 s at fast (CPU, signoff sim, the cell of commit f8108da,
* 2026-12-21, with about eight other runs on the machine's eight cores).
*------------------------------------------------------------ models
* supplied by signoff: the kit's models at the corner, and the cells
*------------------------------------------------------------ parameters
.param fin=2e9
.param te=1
* No rshunt. The deck had 100 MOhm from every node to ground, a simulator aid added when the operating points
* with the bandgap-referred bias did not converge at slow and fast (signoff sim, 2026-12-19); with the cell of
* commit 845746d the operating point then failed at typical (signoff sim, 2026-12-20). Operating points alone of
* this deck (ngspice op, 2026-12-21) with no shunt and with 50 MOhm, 100 MOhm, 200 MOhm and 1 GOhm: the cell of
* 845746d reached none in 5 of the 15 (failed, or no result in 90 s: typical 100 MOhm; slow none; fast 50 MOhm,
* 200 MOhm, 1 GOhm); the cell of f8108da (vt, no HBT saturated) converged in all 15, and with 1 TOhm at every
* corner too (failure note "cml_buf: the buffer bench's operating point at typical")
.option method=trap
*------------------------------------------------------------ stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
* bias: enabled, ladder off; each current sink goes to its user's supply
Xb vdd12 0 0 0 0 0 0 vcm vbcs vrefsw vdd25 vdd25 vdd12 vdd12 vdd25 vdd12 0 bias
* stand-in CML source: a sine behind 50 Ohm into an npn13G2 pair; ip is high at t = 0
Vsp sp 0 sin(1.5 0.5 {fin} 0 0 90)
Vsn sn 0 sin(1.5 -0.5 {fin} 0 0 90)
Rsp sp bsp 50
Rsn sn bsn 50
XQsa in bsp st 0 npn13G2 Nx=1
XQsb ip bsn st 0 npn13G2 Nx=1
XQst st vbcs ste 0 npn13G2v Nx=4
XRst ste 0 0 rppd w=4u l=7.42u
XRla vdd25 ip 0 rppd w=2u l=7.42u
XRlb vdd25 in 0 rppd w=2u l=7.42u
Cwsp ip 0 10f
Cwsn in 0 10f
* en: toggles at 2n + k*te (te = 1 s: rises at 2 ns and stays high)
Ven en 0 pwl(0 0
+ {2n+0*te} 0 {2n+0*te+50p} {vdd}
+ {2n+1*te} {vdd} {2n+1*te+50p} 0
+ {2n+2*te} 0 {2n+2*te+50p} {vdd}
+ {2n+3*te} {vdd} {2n+3*te+50p} 0
+ {2n+4*te} 0 {2n+4*te+50p} {vdd}
+ {2n+5*te} {vdd} {2n+5*te+50p} 0
+ {2n+6*te} 0 {2n+6*te+50p} {vdd}
+ {2n+7*te} {vdd} {2n+7*te+50p} 0
+ {2n+8*te} 0 {2n+8*te+50p} {vdd}
+ {2n+9*te} {vdd} {2n+9*te+50p} 0
+ {2n+10*te} 0 {2n+10*te+50p} {vdd}
+ {2n+11*te} {vdd} {2n+11*te+50p} 0
+ {2n+12*te} 0 {2n+12*te+50p} {vdd}
+ {2n+13*te} {vdd} {2n+13*te+50p} 0
+ {2n+14*te} 0 {2n+14*te+50p} {vdd}
+ {2n+15*te} {vdd} {2n+15*te+50p} 0)
*------------------------------------------------------------ DUT
Vm25 vdd25 vdb 0
Vm12 vdd12 vdc 0
* the ring-side load: meters on the inputs
Vmip ip ipd 0
Vmin in ind 0
Xbuf ipd ind en op on vbcs vdb vdc 0 cml_buf
*------------------------------------------------------------ loads
* the lane's clock input, 50 fF a side
Clp op 0 50f
Cln on 0 50f
*------------------------------------------------------------ measures
.control
* results are kept in variables: each tran makes a new plot, and a vector stays in the plot it was made in.
* meas results go to meas.log (a failed meas still reports on the log)
set dmin = 100
set dmax = 0
set swmin = 10
* --- duty runs
foreach f 1.7e9 2.0e9 3.0e9
  alterparam fin = $f
  alterparam te = 1
  reset
  let tst = 4e-9 + 4.5/$f
  tran 2p $&tst
  let d = v(op) - v(on)
  meas tran r1 when d=0 rise=1 td=4n >> meas.log
  meas tran f1 when d=0 fall=1 td=$&r1 >> meas.log
  meas tran r2 when d=0 rise=1 td=$&f1 >> meas.log
  meas tran f2 when d=0 fall=1 td=$&r2 >> meas.log
  meas tran r3 when d=0 rise=1 td=$&f2 >> meas.log
  meas tran f3 when d=0 fall=1 td=$&r3 >> meas.log
  meas tran r4 when d=0 rise=1 td=$&f3 >> meas.log
  meas tran hi max v(op) from=4n >> meas.log
  meas tran lo min v(op) from=4n >> meas.log
  meas tran amp max d from=4n >> meas.log
  let duty = ((f1 - r1) + (f2 - r2) + (f3 - r3))/(r4 - r1)
  let sw = hi - lo
  if duty < $dmin
    set dmin = $&duty
  end
  if duty > $dmax
    set dmax = $&duty
  end
  if sw < $swmin
    set swmin = $&sw
  end
  if $f = 2.0e9
    let p25 = i(vm25)*v(vdd25)
    let p12 = i(vm12)*v(vdd12)
    meas tran pa25 avg p25 from=4n >> meas.log
    meas tran pa12 avg p12 from=4n >> meas.log
    set duty2g = $&duty
    set p25 = $&pa25
    set p12 = $&pa12
    set amp2g = $&amp
    * the ring-side load: the charge into each input over a rising half-cycle of it (trough to peak) from 4 ns,
    * over that half-cycle's swing
    let tw = 4n + 1/$f
    meas tran tlp min_at v(ip) from=4n to=$&tw >> meas.log
    meas tran thp max_at v(ip) from=$&tlp to=$&tw >> meas.log
    meas tran qip integ i(vmip) from=$&tlp to=$&thp >> meas.log
    meas tran vlp find v(ip) at=$&tlp >> meas.log
    meas tran vhp find v(ip) at=$&thp >> meas.log
    meas tran tln min_at v(in) from=4n to=$&tw >> meas.log
    let tw = tln + 1/$f
    meas tran thn max_at v(in) from=$&tln to=$&tw >> meas.log
    meas tran qin integ i(vmin) from=$&tln to=$&thn >> meas.log
    meas tran vln find v(in) at=$&tln >> meas.log
    meas tran vhn find v(in) at=$&thn >> meas.log
    let cip = qip/(vhp - vlp)
    let cin = qin/(vhn - vln)
    set cip = $&cip
    set cin = $&cin
  end
  if $f = 3.0e9
    set amp3g = $&amp
  end
end
* each HBT of the cell: name, collector, emitter, base (the bench's nets), 1 for an npn13G2v; vce holds each one's
* largest v(c) - v(e) over the toggle runs (their first point is the operating point; they hold the enabled and
* disabled states and every kind of edge at 2 and 3 GHz), vbc its largest v(b) - v(c)
set hn = ( qi1 qi2 qsi1 qsi2 qk1 qk2 qe1 qe2 qtm qcm1 qcm2 qm1 qm2 qm3 qm4 qts qcs1 qcs2 qs1 qs2 qs3 qs4 qto1 qto2 qa1 qa2
+ qu1 qu2 qd )
set hc = ( xbuf.ci xbuf.ci xbuf.aip xbuf.ain xbuf.e_n xbuf.e_p xbuf.ke1 xbuf.ke2 xbuf.tm xbuf.emm xbuf.hmm xbuf.mn xbuf.mp xbuf.mn
+ xbuf.mp xbuf.ts xbuf.ess xbuf.hss xbuf.qn xbuf.qp xbuf.qn xbuf.qp xbuf.to xbuf.to xbuf.ua xbuf.ub on op op )
set he = ( xbuf.aip xbuf.ain xbuf.esi1 xbuf.esi2 xbuf.ke1 xbuf.ke2 xbuf.ee1 xbuf.ee2 xbuf.etm xbuf.tm xbuf.tm xbuf.emm xbuf.emm
+ xbuf.hmm xbuf.hmm xbuf.ets xbuf.ts xbuf.ts xbuf.ess xbuf.ess xbuf.hss xbuf.hss xbuf.eto1 xbuf.eto2 xbuf.to xbuf.to
+ xbuf.ua xbuf.ua xbuf.ub )
set hb = ( ipd ind vbcs vbcs xbuf.vt xbuf.vt vbcs vbcs vbcs xbuf.aip xbuf.ain xbuf.e_p xbuf.e_n xbuf.mp xbuf.mn vbcs
+ xbuf.ain xbuf.aip xbuf.mp xbuf.mn xbuf.qp xbuf.qn vbcs vbcs xbuf.aip xbuf.ain xbuf.qp xbuf.qn xbuf.vt )
set hv = ( 0 0 1 1 0 0 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 0 1 1 0 0 0 0 0 )
set nh = 29
set vce = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set vbc = ( -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 -9 )
* --- toggle runs
set wmin_hi = 10
set wmin_lo = 10
set pkmin = 10
set heldmax = -10
set npulses = 0
foreach f 2.0e9 3.0e9
  alterparam fin = $f
  alterparam te = 4.0625/$f
  reset
  let tst = 2e-9 + 16*4.0625/$f + 2e-9
  tran 2p $&tst
  let tper = 1/$f
  if $f = 2.0e9
    let ampl = $amp2g
  else
    let ampl = $amp3g
  end
  let d = v(op) - v(on)
  let s = d gt 0
  let nn = length(s)
  let ds = (s[1,nn-1] - s[0,nn-2])*(time[1,nn-1] gt 1e-9)
  let nr = mean(ds gt 0.5)*(nn-1)
  let nf = mean(ds lt -0.5)*(nn-1)
  let wh = 10
  let wl = 10
  let pk = 10
  let hm = -10
  * the held low before the first pulse
  meas tran rfirst when d=0 rise=1 td=1n >> meas.log
  let tb = rfirst - tper/2
  meas tran hm0 max d from=1n to=$&tb >> meas.log
  let hm = hm0
  let k = 1
  while k <= nr
    meas tran rk when d=0 rise=$&k td=1n >> meas.log
    meas tran fk when d=0 fall=1 td=$&rk >> meas.log
    meas tran pkk max d from=$&rk to=$&fk >> meas.log
    let w = (fk - rk)/tper
    if w < wh
      let wh = w
    end
    if pkk/ampl < pk
      let pk = pkk/ampl
    end
    if k < nr
      let kn = k + 1
      meas tran rn when d=0 rise=$&kn td=1n >> meas.log
      let w = (rn - fk)/tper
      if w < 1.5
        meas tran pkl min d from=$&fk to=$&rn >> meas.log
        if w < wl
          let wl = w
        end
        if -pkl/ampl < pk
          let pk = -pkl/ampl
        end
      else
        let ta = fk + tper/2
        let tb = rn - tper/2
        meas tran hmk max d from=$&ta to=$&tb >> meas.log
        if hmk > hm
          let hm = hmk
        end
      end
    end
    let k = k + 1
  end
  if wh < $wmin_hi
    set wmin_hi = $&wh
  end
  if wl < $wmin_lo
    set wmin_lo = $&wl
  end
  if pk < $pkmin
    set pkmin = $&pk
  end
  if hm > $heldmax
    set heldmax = $&hm
  end
  let np = $npulses + nr
  set npulses = $&np
  let vo = vector($nh)
  let vb = vector($nh)
  let k = 0
  foreach x $vce
    let vo[k] = $x
    let k = k + 1
  end
  let k = 0
  foreach x $vbc
    let vb[k] = $x
    let k = k + 1
  end
  let k = 1
  while k le $nh
    let vx = v($hc[$&k]) - v($he[$&k])
    meas tran vn max vx >> meas.log
    if vn gt vo[k-1]
      let vo[k-1] = vn
    end
    let vx = v($hb[$&k]) - v($hc[$&k])
    meas tran vn max vx >> meas.log
    if vn gt vb[k-1]
      let vb[k-1] = vn
    end
    let k = k + 1
  end
  set vce = ( $&vo )
  set vbc = ( $&vb )
end
let min_high_pct = $wmin_hi*100
let min_low_pct = $wmin_lo*100
let min_pulse_pct = min_high_pct
if min_low_pct < min_pulse_pct
  let min_pulse_pct = min_low_pct
end
let min_peak_pct = $pkmin*100
let held_margin_mv = -$heldmax*1e3
let pulses = $npulses
let swing_mv = $swmin*1e3
let duty_pct = $duty2g*100
let duty_min_pct = $dmin*100
let duty_max_pct = $dmax*100
let power_mw = ($p25 + $p12)*1e3
let power25_mw = $p25*1e3
let power12_mw = $p12*1e3
print min_pulse_pct min_high_pct min_low_pct min_peak_pct held_margin_mv pulses swing_mv duty_pct duty_min_pct duty_max_pct
let load_inp_ff = $cip*1e15
let load_inn_ff = $cin*1e15
print power_mw power25_mw power12_mw load_inp_ff load_inn_ff
* each HBT's largest Vce, and the largest of each kind (vce_max_v: npn13G2, vce_hv_max_v: npn13G2v)
let vce_max_v = 0
let vce_hv_max_v = 0
let k = 1
while k le $nh
  let vk = $vce[$&k]
  echo vce_$hn[$&k]_v = $&vk
  if $hv[$&k] eq 0 and vk gt vce_max_v
    let vce_max_v = vk
  end
  if $hv[$&k] eq 1 and vk gt vce_hv_max_v
    let vce_hv_max_v = vk
  end
  let k = k + 1
end
print vce_max_v vce_hv_max_v
* each HBT's largest base-collector voltage v(b) - v(c) over the toggle runs (positive: the junction forward)
let k = 1
while k le $nh
  let vk = $vbc[$&k]
  echo vbc_$hn[$&k]_v = $&vk
  let k = k + 1
end
.endc
.end
