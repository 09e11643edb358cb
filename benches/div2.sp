* div2: both cml_div2 stages from a CML stand-in for the ring, 1.5 to 3.5 GHz; division ratio, swing, duty, power, start, idle
*
* The chain is the feedback divider's: stand-in -> cml_div2 (stage 1) -> cml_div2 (stage 2) -> cml2cmos -> a copy of
* div5's input stage. Stage 1 is run at 1.5, 2.0, 2.5, 3.0 and 3.5 GHz from the operating point; the ratios are
* measured over whole periods once the chain has started. The stand-in is an npn13G2 pair with rppd loads (4 unit
* tails, 1.0 kOhm: 0.4 V single-ended, as the ring gives) fed by a sine behind 50 Ohm that switches the pair fully:
* its output edges are the pair's (20-80% about 40 ps at 2 GHz). A pulse source was tried and stopped the transient
* at one of its corners (ngspice: timestep too small in an npn13G2); the sine has no corners.
* The idle run stops the stand-in's tail at 3 ns, as a ring with no tail current would: both inputs go to vdd25
* and the divider must hold (idle_toggles = 0), not run free.
* The ring-side load: load_inp_ff and load_inn_ff, the charge into each input of stage 1 over a rising half-cycle
* of it at 2 GHz (trough to peak, from 1 ns), over that half-cycle's swing. Breakdown: vce_NAME_v, each HBT's
* largest collector-emitter voltage (s1: stage 1, s2: stage 2) over the frequency runs and the idle run;
* vce_max_v the largest of the npn13G2, vce_hv_max_v of the npn13G2v.
* Run time: 80 s at typical, 87 s at slow, 83 s at fast (signoff sim, one core, 2026-12-19, with other runs on the
* machine's other cores).
* With the final bias block at typical: 346 s (signoff sim, 2026-12-20, with other runs on the machine), ratios
* 2.000 and 1.998 to 2.000, swing_mv 413, duty_pct 50.05, power_mw 1.47, idle_toggles 0, vce_max_v 1.16.
* At slow and fast (signoff sim, 2026-12-20, 367 and 386 s): ratios 2.000, swing_mv 399 and 420, duty_pct 50.07
* and 50.04, power_mw 1.26 and 1.71, idle_toggles 0, vce_max_v 1.09 and 1.21, vce_hv_max_v 1.47 and 1.61; the
* fast swing, 469 mV with the first bias block, is inside the architecture page's 300 to 450 mV.
*------------------------------------------------------------ models
* supplied by signoff: the kit's models at the corner, and the cells
*------------------------------------------------------------ parameters
.param fin=2e9
.param tstop_src=1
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
XQst st vbst ste 0 npn13G2v Nx=4
XRst ste 0 0 rppd w=1u l=1.855u
XRla vdd25 ip 0 rppd w=1u l=3.71u
XRlb vdd25 in 0 rppd w=1u l=3.71u
* the stand-in's tail base: its own copy of the bias block's reference (so that stopping it leaves vbcs alone),
* 0.5 pF to vss; an hv nmos pulls it down at tstop_src (idle run only)
XRsr vdd25 vbst 0 rppd w=1u l=55.1u
XQsr vbst vbst esr 0 npn13G2v Nx=1
XRse esr 0 0 rppd w=1u l=7.42u
XCsb vbst 0 cap_cmim w=18.3u l=18.3u
Vstop stop 0 pwl(0 0 {tstop_src} 0 {tstop_src+50p} {vdd})
XMst vbst stop 0 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
*------------------------------------------------------------ DUT
Vm1 vdd25 vd1 0
* the ring-side load: meters on stage 1's inputs
Vmip ip ipd 0
Vmin in ind 0
Xd1 ipd ind o1p o1n vbcs vd1 0 cml_div2
Xd2 o1p o1n o2p o2n vbcs vdd25 0 cml_div2
*------------------------------------------------------------ loads
* the ring-to-divider wire (estimate, 100 um of Metal2 a side)
Cwsp ip 0 10f
Cwsn in 0 10f
* stage 2 drives cml2cmos, which drives a copy of div5's input stage (an sg13_lv inverter 1u/2u) and 10 fF of wire
Xc o2p o2n ck vbcs vdd25 vdd12 0 cml2cmos
XMln ckb ck 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlp ckb ck vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwck ck 0 10f
*------------------------------------------------------------ measures
.control
* results are kept in variables: each tran makes a new plot, and a vector stays in the plot it was made in.
* meas results go to meas.log (a failed meas still reports on the log)
* each HBT of both stages: name (s1: stage 1, s2: stage 2), collector, emitter (the bench's nets), 1 for an
* npn13G2v; vce holds each one's largest v(c) - v(e) over the five frequency runs (their first point is the
* operating point) and the idle run
set hn = ( s1qfp s1qfn s1qtfp s1qtfn s1qtm s1qcm1 s1qcm2 s1qm1 s1qm2 s1qm3 s1qm4 s1qts s1qcs1 s1qcs2 s1qs1 s1qs2
+ s1qs3 s1qs4 s2qfp s2qfn s2qtfp s2qtfn s2qtm s2qcm1 s2qcm2 s2qm1 s2qm2 s2qm3 s2qm4 s2qts s2qcs1 s2qcs2 s2qs1
+ s2qs2 s2qs3 s2qs4 )
set hc = ( xd1.ci xd1.ci xd1.cp xd1.cn xd1.tm xd1.em xd1.hm xd1.mn xd1.mp xd1.mn xd1.mp xd1.ts xd1.es xd1.hs o1n o1p
+ o1n o1p xd2.ci xd2.ci xd2.cp xd2.cn xd2.tm xd2.em xd2.hm xd2.mn xd2.mp xd2.mn xd2.mp xd2.ts xd2.es xd2.hs o2n
+ o2p o2n o2p )
set he = ( xd1.cp xd1.cnx xd1.efp xd1.efn xd1.etm xd1.tm xd1.tm xd1.em xd1.em xd1.hm xd1.hm xd1.ets xd1.ts
+ xd1.ts xd1.es xd1.es xd1.hs xd1.hs xd2.cp xd2.cnx xd2.efp xd2.efn xd2.etm xd2.tm xd2.tm xd2.em xd2.em xd2.hm
+ xd2.hm xd2.ets xd2.ts xd2.ts xd2.es xd2.es xd2.hs xd2.hs )
set hv = ( 0 0 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 0 )
set nh = 36
set vce = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set r1min = 100
set r1max = 0
set r2min = 100
set r2max = 0
set swmin = 10
foreach f 1.5e9 2.0e9 2.5e9 3.0e9 3.5e9
  alterparam fin = $f
  reset
  let tst = 1e-9 + 24/$f
  tran 2p $&tst
  let d1 = v(o1p) - v(o1n)
  let d2 = v(o2p) - v(o2n)
  meas tran a1 when d1=0 rise=1 td=1n >> meas.log
  meas tran b1 when d1=0 rise=5 td=1n >> meas.log
  meas tran a2 when d2=0 rise=2 td=1n >> meas.log
  meas tran b2 when d2=0 rise=4 td=1n >> meas.log
  meas tran hi1 max v(o1p) from=1n >> meas.log
  meas tran lo1 min v(o1p) from=1n >> meas.log
  let r1 = (b1 - a1)/4*$f
  let r2 = (b2 - a2)/2*$f/2
  let sw = hi1 - lo1
  if r1 < $r1min
    set r1min = $&r1
  end
  if r1 > $r1max
    set r1max = $&r1
  end
  if r2 < $r2min
    set r2min = $&r2
  end
  if r2 > $r2max
    set r2max = $&r2
  end
  if sw < $swmin
    set swmin = $&sw
  end
  if $f = 2.0e9
    meas tran st1 when d1=0 cross=1 >> meas.log
    meas tran st2 when d2=0 cross=1 >> meas.log
    meas tran h1 when d1=0 rise=3 >> meas.log
    meas tran h2 when d1=0 fall=1 td=$&h1 >> meas.log
    meas tran h3 when d1=0 rise=4 >> meas.log
    let pw = i(vm1)*v(vdd25)
    meas tran pavg avg pw from=1n >> meas.log
    let duty2g = (h2 - h1)/(h3 - h1)
    set duty2g = $&duty2g
    set p2g = $&pavg
    set start1 = $&st1
    set start2 = $&st2
    * the ring-side load: the charge into each input of stage 1 over a rising half-cycle of it (trough to
    * peak) from 1 ns, over that half-cycle's swing
    let tw = 1n + 1/$f
    meas tran tlp min_at v(ip) from=1n to=$&tw >> meas.log
    meas tran thp max_at v(ip) from=$&tlp to=$&tw >> meas.log
    meas tran qip integ i(vmip) from=$&tlp to=$&thp >> meas.log
    meas tran vlp find v(ip) at=$&tlp >> meas.log
    meas tran vhp find v(ip) at=$&thp >> meas.log
    meas tran tln min_at v(in) from=1n to=$&tw >> meas.log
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
  let vo = vector($nh)
  let k = 0
  foreach x $vce
    let vo[k] = $x
    let k = k + 1
  end
  let k = 1
  while k le $nh
    let vx = v($hc[$&k]) - v($he[$&k])
    meas tran vn max vx >> meas.log
    if vn gt vo[k-1]
      let vo[k-1] = vn
    end
    let k = k + 1
  end
  set vce = ( $&vo )
end
* idle: the stand-in's tail stops at 3 ns; count stage-1 output crossings after 5 ns
alterparam fin = 2e9
alterparam tstop_src = 3e-9
reset
tran 2p 10n
let s = (v(o1p) - v(o1n)) gt 0
let nn = length(s)
let dd = abs(s[1,nn-1] - s[0,nn-2])
let late = time[1,nn-1] gt 5e-9
let early = (time[1,nn-1] gt 1e-9) * (time[1,nn-1] lt 3e-9)
let idle_toggles = mean(dd*late)*(nn-1)
let vo = vector($nh)
let k = 0
foreach x $vce
  let vo[k] = $x
  let k = k + 1
end
let k = 1
while k le $nh
  let vx = v($hc[$&k]) - v($he[$&k])
  meas tran vn max vx >> meas.log
  if vn gt vo[k-1]
    let vo[k-1] = vn
  end
  let k = k + 1
end
set vce = ( $&vo )
let run_toggles = mean(dd*early)*(nn-1)
let s1_ratio_min = $r1min
let s1_ratio_max = $r1max
let s2_ratio_min = $r2min
let s2_ratio_max = $r2max
let swing_mv = $swmin*1e3
let duty_pct = $duty2g*100
let power_mw = $p2g*1e3
let start_ns = $start1*1e9
let start2_ns = $start2*1e9
print s1_ratio_min s1_ratio_max s2_ratio_min s2_ratio_max swing_mv duty_pct power_mw start_ns start2_ns
let load_inp_ff = $cip*1e15
let load_inn_ff = $cin*1e15
print run_toggles idle_toggles load_inp_ff load_inn_ff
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
.endc
.end
