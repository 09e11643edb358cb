* ref2cml: the reference's CML clock for the samplers: levels, swing, edges, ckp - ckn skew, delay from ref, power
*
* The clock path is the IP's: an ideal 100 MHz pulse 0..vdd behind 50 Ohm with 200 ps edges -> refbuf -> ref ->
* ref2cml -> ckp/ckn, loaded by ten mpd_samplers' clock inputs, the blocks themselves, as in the top (ref also
* drives the pfd's input, a logic input, and 10 fF of wire). The samplers' data is a static CML pair from a kit
* stage: an npn13G2 pair (Nx=1, an npn13G2v tail of 4 units from vbcs, rppd loads of 1 kOhm, 0.4 V) whose bases sit 0.3 V apart
* on bench levels. Samplers 0..4 take it one way round and 5..9 the other, so five read 1 and five read 0 as
* in an MPD code; every q drives a logic input and 10 fF of wire.
* Start: no operating point. The supplies ramp from 0 in 1 ns and the run starts with uic (the circuit's
* power-up: ten samplers' latches each have a balanced operating point besides their stable ones, and the
* sampler bench's operating point did not converge). The reference's first six edges (2 to 52 ns) only settle
* the circuit: the bias block starts from the ramp and its vbcs settles to 0.1 mV 32 to 57 ns after it (the bias
* bench, three corners, under the top's whole load); in this bench's circuit run on to 92 ns (2026-12-20,
* schematic) vbcs stood within 1 mV of its final value from 36 ns at slow (21 ns at fast) and within 0.1 mV
* from 51 ns, and ckp and ckn had their whole swing from the 32 ns edge on (failure note "mpd_sampler: the
* sampler bench measured before the bias had settled"). The figures come from the seventh and eighth edges
* (rising at 62 and 72 ns, falling at 67 ns); vbcs_drift_mv (vbcs's mean over the 4 ns before the eighth edge
* less that before the seventh) shows what settling is left in the window.
* Figures: ckp_high_v, ckp_low_v, ckn_high_v, ckn_low_v (levels, the mean over 1 ns before each edge),
* high_below_vdd25_mv (vdd25 less the lower of the two high levels), swing_mv (the smaller single-ended
* swing), edge_ps (the slowest 20-80% edge of ckp and ckn, rising and falling, of its own levels), skew_ps
* (the largest |t50(ckp) - t50(ckn)| at an edge: the two sides' 50% times), cross_mv (the ckp - ckn crossing's
* level less the mean of the four levels, largest in size), delay_ps (ref's 50% to the ckp - ckn crossing,
* rising edges; delay_fall_ps the falling), duty_pct (ckp above ckn, of the period), power_mw (ref2cml from both
* supplies over a period; power25_mw and power12_mw each). Breakdown: vce_NAME_v, each HBT's largest
* collector-emitter voltage from 52 ns on, the settled circuit's (a run from 20 ns at slow read 2.37 to 2.41 V on
* the converter's npn13G2v tails, 2.12 V on the driver's, while the bias was starting and the tails were off, their
* bases low); vce_max_v the largest of the npn13G2, vce_hv_max_v of the npn13G2v.
* Run time: 724 s at typical, 723 s at slow, 752 s at fast (signoff sim, one core, 2026-12-20, with other runs on the
* machine's other cores).
*---- models
* supplied by signoff: the kit's models at the corner, and the cells
*---- parameters
.csparam vddc={vdd}
.csparam vdd25c={vdd25}
* the static data's bases: 0.3 V apart about vdd25 - 0.5 V
.param vdb={vdd25-0.5}
.option method=trap klu
*---- stimulus
* supplies ramp up in 1 ns (the power-up the run starts with)
Vd25 vdd25 0 pwl(0 0 1n {vdd25})
Vd12 vdd12 0 pwl(0 0 1n {vdd})
* bias: enabled, ladder off; each current sink goes to its user's supply
Xb vdd12 0 0 0 0 0 0 vcm vbcs vrefsw vdd25 vdd25 vdd12 vdd12 vdd25 vdd12 0 bias
* reference: 100 MHz behind 50 Ohm, 200 ps edges, rising edges from 2 ns
Vref rs 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
Rref rs ref_in 50
Xrb ref_in ref vdd12 0 refbuf
* the samplers' static data: a kit CML stage with its bases 0.3 V apart
Vda da 0 {vdb+0.15}
Vdb db 0 {vdb-0.15}
Rda da bda 50
Rdb db bdb 50
XQda dn bda dt 0 npn13G2 Nx=1
XQdb dp bdb dt 0 npn13G2 Nx=1
XQdt dt vbcs dte 0 npn13G2v Nx=4
XRdt dte 0 0 rppd w=4u l=7.42u
XRdp vdd25 dp 0 rppd w=2u l=7.42u
XRdn vdd25 dn 0 rppd w=2u l=7.42u
Cwdp dp 0 20f
Cwdn dn 0 20f
*---- DUT
Vm25 vdd25 vd25r 0
Vm12 vdd12 vd12r 0
Xr2c ref ckp ckn vbcs vd25r vd12r 0 ref2cml
*---- loads
* ten samplers on ckp/ckn, as in the top; their data static, five each way round
Xs0 dp dn ckp ckn q0 vbcs vdd25 vdd12 0 mpd_sampler
Xs1 dp dn ckp ckn q1 vbcs vdd25 vdd12 0 mpd_sampler
Xs2 dp dn ckp ckn q2 vbcs vdd25 vdd12 0 mpd_sampler
Xs3 dp dn ckp ckn q3 vbcs vdd25 vdd12 0 mpd_sampler
Xs4 dp dn ckp ckn q4 vbcs vdd25 vdd12 0 mpd_sampler
Xs5 dn dp ckp ckn q5 vbcs vdd25 vdd12 0 mpd_sampler
Xs6 dn dp ckp ckn q6 vbcs vdd25 vdd12 0 mpd_sampler
Xs7 dn dp ckp ckn q7 vbcs vdd25 vdd12 0 mpd_sampler
Xs8 dn dp ckp ckn q8 vbcs vdd25 vdd12 0 mpd_sampler
Xs9 dn dp ckp ckn q9 vbcs vdd25 vdd12 0 mpd_sampler
* each q: a logic input (a standard-cell-sized inverter) plus 10 fF of wire
.subckt logic_in a vdd vss
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw a vss 10f
.ends logic_in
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
* ref's other load in the top: the pfd's input, and 10 fF of wire
Xlref ref vdd12 0 logic_in
*---- measures
.control
* meas results go to meas.log
tran 2p 74n 0 2p uic
let dck = v(ckp) - v(ckn)
let vh = vddc
let vhalf = vh/2
* the edges: ref's 50% and the ckp - ckn crossings (rising at 62 and 72 ns, falling at 67 ns)
meas tran tr1 when v(ref)=$&vhalf rise=1 td=60n >> meas.log
meas tran tr2 when v(ref)=$&vhalf rise=2 td=60n >> meas.log
meas tran tf1 when v(ref)=$&vhalf fall=1 td=60n >> meas.log
meas tran tc1 when dck=0 rise=1 td=60n >> meas.log
meas tran tc2 when dck=0 rise=2 td=60n >> meas.log
meas tran tcf when dck=0 fall=1 td=60n >> meas.log
* levels: the mean over the 1 ns before each edge (ckp low and ckn high before a rising edge)
let a1 = tc1 - 1.2n
let b1 = tc1 - 0.2n
let a2 = tcf - 1.2n
let b2 = tcf - 0.2n
meas tran ckp_lo avg v(ckp) from=$&a1 to=$&b1 >> meas.log
meas tran ckn_hi avg v(ckn) from=$&a1 to=$&b1 >> meas.log
meas tran ckp_hi avg v(ckp) from=$&a2 to=$&b2 >> meas.log
meas tran ckn_lo avg v(ckn) from=$&a2 to=$&b2 >> meas.log
let ckp_high_v = ckp_hi
let ckp_low_v = ckp_lo
let ckn_high_v = ckn_hi
let ckn_low_v = ckn_lo
let hmin = ckp_hi
if ckn_hi lt hmin
  let hmin = ckn_hi
end
let high_below_vdd25_mv = (vdd25c - hmin)*1e3
let swing_mv = (ckp_hi - ckp_lo)*1e3
if (ckn_hi - ckn_lo)*1e3 lt swing_mv
  let swing_mv = (ckn_hi - ckn_lo)*1e3
end
* 20-80% edges and 50% times, each side of its own levels, at the rising edge at 62 ns and the falling at 67 ns
let p20 = ckp_lo + 0.2*(ckp_hi - ckp_lo)
let p50 = ckp_lo + 0.5*(ckp_hi - ckp_lo)
let p80 = ckp_lo + 0.8*(ckp_hi - ckp_lo)
let n20 = ckn_lo + 0.2*(ckn_hi - ckn_lo)
let n50 = ckn_lo + 0.5*(ckn_hi - ckn_lo)
let n80 = ckn_lo + 0.8*(ckn_hi - ckn_lo)
let s1 = tc1 - 0.5n
let s2 = tcf - 0.5n
meas tran pr20 when v(ckp)=$&p20 rise=1 td=$&s1 >> meas.log
meas tran pr50 when v(ckp)=$&p50 rise=1 td=$&s1 >> meas.log
meas tran pr80 when v(ckp)=$&p80 rise=1 td=$&s1 >> meas.log
meas tran nf80 when v(ckn)=$&n80 fall=1 td=$&s1 >> meas.log
meas tran nf50 when v(ckn)=$&n50 fall=1 td=$&s1 >> meas.log
meas tran nf20 when v(ckn)=$&n20 fall=1 td=$&s1 >> meas.log
meas tran pf80 when v(ckp)=$&p80 fall=1 td=$&s2 >> meas.log
meas tran pf50 when v(ckp)=$&p50 fall=1 td=$&s2 >> meas.log
meas tran pf20 when v(ckp)=$&p20 fall=1 td=$&s2 >> meas.log
meas tran nr20 when v(ckn)=$&n20 rise=1 td=$&s2 >> meas.log
meas tran nr50 when v(ckn)=$&n50 rise=1 td=$&s2 >> meas.log
meas tran nr80 when v(ckn)=$&n80 rise=1 td=$&s2 >> meas.log
let e1 = pr80 - pr20
let e2 = nf20 - nf80
let e3 = pf20 - pf80
let e4 = nr80 - nr20
let edge_ps = e1
if e2 gt edge_ps
  let edge_ps = e2
end
if e3 gt edge_ps
  let edge_ps = e3
end
if e4 gt edge_ps
  let edge_ps = e4
end
let edge_ps = edge_ps*1e12
let ckp_rise_ps = e1*1e12
let ckn_fall_ps = e2*1e12
let ckp_fall_ps = e3*1e12
let ckn_rise_ps = e4*1e12
let skew_ps = abs(pr50 - nf50)*1e12
if abs(pf50 - nr50)*1e12 gt skew_ps
  let skew_ps = abs(pf50 - nr50)*1e12
end
* the crossing's level against the middle of the levels
let vmid = (ckp_hi + ckp_lo + ckn_hi + ckn_lo)/4
meas tran vx1 find v(ckp) at=$&tc1 >> meas.log
meas tran vx2 find v(ckp) at=$&tcf >> meas.log
let cross_mv = (vx1 - vmid)*1e3
if abs(vx2 - vmid) gt abs(vx1 - vmid)
  let cross_mv = (vx2 - vmid)*1e3
end
* vbcs across the measured window: its mean over 4 ns before the first measured edge and before the last (the same
* phase of the reference), the latter less the former: the bias's settling left in the window
let tw5 = tc1 - 5n
let tw1 = tc1 - 1n
meas tran vbwa avg v(vbcs) from=$&tw5 to=$&tw1 >> meas.log
let tw5 = tc2 - 5n
let tw1 = tc2 - 1n
meas tran vbwb avg v(vbcs) from=$&tw5 to=$&tw1 >> meas.log
let vbcs_drift_mv = (vbwb - vbwa)*1e3
let delay_ps = (tc1 - tr1)*1e12
let delay_fall_ps = (tcf - tf1)*1e12
let duty_pct = (tcf - tc1)/(tc2 - tc1)*100
* power of ref2cml over a period
let pw25 = i(vm25)*v(vdd25)
let pw12 = i(vm12)*v(vdd12)
meas tran p25 avg pw25 from=$&tc1 to=$&tc2 >> meas.log
meas tran p12 avg pw12 from=$&tc1 to=$&tc2 >> meas.log
let power_mw = (p25 + p12)*1e3
let power25_mw = p25*1e3
let power12_mw = p12*1e3
print ckp_high_v ckp_low_v ckn_high_v ckn_low_v high_below_vdd25_mv swing_mv
print edge_ps ckp_rise_ps ckp_fall_ps ckn_rise_ps ckn_fall_ps skew_ps cross_mv
print delay_ps delay_fall_ps duty_pct power_mw power25_mw power12_mw vbcs_drift_mv
* each HBT of the cell: name, collector, emitter (the bench's nets), 1 for an npn13G2v; its largest v(c) - v(e)
* from 52 ns on (both levels and both edges of the settled circuit; the supplies' ramp and the bias's start before
* it), and the
* largest of each kind (vce_max_v: npn13G2, vce_hv_max_v: npn13G2v)
set hn = ( qa1 qa2 qb1 qb2 qd1 qd2 qt1 qt2 qt3 qt4 qt5 qt6 qt7 )
set hc = ( xr2c.xn xr2c.xn xr2c.xp xr2c.xp ckn ckp xr2c.td xr2c.td xr2c.td xr2c.td xr2c.td xr2c.td xr2c.td )
set he = ( xr2c.ea1 xr2c.ea2 xr2c.eb1 xr2c.eb2 xr2c.td xr2c.td xr2c.et1 xr2c.et2 xr2c.et3 xr2c.et4 xr2c.et5 xr2c.et6
+ xr2c.et7 )
set hv = ( 1 1 1 1 0 0 1 1 1 1 1 1 1 )
set nh = 13
let vce_max_v = 0
let vce_hv_max_v = 0
let k = 1
while k le $nh
  let vx = v($hc[$&k]) - v($he[$&k])
  meas tran vk max vx from=52n >> meas.log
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
