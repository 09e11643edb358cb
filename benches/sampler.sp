* sampler: ten mpd_samplers on ref2cml's clock: where each decides, how sharply, that q holds, and the power
*
* The clock path is the IP's: a 100 MHz reference behind 50 Ohm (80 ps edges) -> refbuf -> ref2cml -> the ten
* samplers, so ckp/ckn carry the load of ten samplers as in the top (ref also drives a logic input, the pfd's).
* Each sampler's data is a ring-like phase: two sines in antiphase at the ring's level (high about 10 mV below
* vdd25, 0.30 V single-ended swing, as the ring's phases stand in the mpd bench), each behind 50 Ohm. Each q
* drives a logic input (an sg13_lv inverter 0.5u/1u) and 10 fF of wire, as in the top.
* Start: no operating point. The supplies ramp from 0 in 1 ns and every run starts with uic (the circuit's
*   power-up): the bench's operating point did not converge once the data inputs were unbalanced at t = 0
*   (gmin and source stepping failed), as each sampler's two latches have a balanced operating point besides
*   their two stable ones. The figures come from the reference's edges at 52 ns and after: the bias block starts
*   from the ramp and its vbcs settles to 0.1 mV 32 to 57 ns after it (the bias bench, three corners, under the
*   top's whole load); in the ref2cml bench's circuit (ten samplers on ref2cml) vbcs rose from 20 ns at slow
*   and stood within 1 mV of its final value from 36 ns, 0.1 mV from 51 ns (fast: 1 mV from 21 ns; a longer
*   run of that bench's circuit, 2026-12-20, schematic). A first version measured at 22 to 42 ns, which was
*   enough with the first loop's bias block (vbcs settled in about 11 ns); at slow with the final bias block it
*   found no decision point (bracketed 0, 10 peak errors; failure note "mpd_sampler: the sampler bench
*   measured before the bias had settled"). vbcs_drift_mv (vbcs's mean over the 4 ns before the last measured
*   edge, 112 ns, less that before the first, 52 ns) shows what settling is left in the window.
* One transient, paused twice (stop; the data sources altered; resume), so that the circuit settles once:
*   pause 1 at 34.5 ns: the clock edge at 32 ns, 20 ns before run 2's first, places run 2's data;
*   run 2: the edges at 52 ns (the data rising), 62 ns (at its peak) and 72 ns (falling); pause 2 at 76 ns;
*   run 3: the same at 92, 102 and 112 ns; the end at 116 ns.
* The edges at 42 and 82 ns, with each run's data, give the samplers the value from before the run's first
* crossing. A version with three transients from the ramp (one for the clock edge, one for each run) ran over
* the 30 minutes a run is given at typical.
* Offset: the data's crossing less the clock's (the ckp - ckn crossing at the samplers), measured in each run.
* A sample "took the crossing" when it reads the data's value after it (1 after the run's first edge, 0 after
* its third). The data runs 20.25 periods a reference cycle: at the edge before each crossing it stands a
* quarter period away, so every sampler comes to its crossing holding the value from before it, as an MPD
* sampler does while the ring's phase moves on (a held value biases the next decision: in a first version of
* this bench the decision point for falling data moved by 4 to 20 ps with the held value the one after the
* crossing). The sampler does not decide at its clock crossing (its master's outputs lag its input, and its
* regeneration takes some ps; the cell of commit 5b7cd48 decided about 30 ps before the crossing, the
* cell with degenerated latches 7 to 29 ps after it), so the decision point is found first:
*   run 2: data at 2.025 GHz, its rising crossings at -50 .. +85 ps from the 52 ns edge in 15 ps steps (-110 ..
*     +25 ps for the former cell, which left the slow corner's decision point of the present one unbracketed), so
*     the falling ones at the 72 ns edge (40.5 periods on) stand at the same offsets; in each direction the
*     decision point lies between the latest offset that took the crossing and the earliest that did not;
*   run 3: offsets -9 .. +9 ps in 2 ps steps about the rising decision point at the 92 ns edge (placed from
*     run 2's edge, 40 ns on), and the data's frequency set to 40.5 periods from there to the falling decision
*     point at the 112 ns edge, so the falling crossings stand at the same offsets about theirs.
* The phase of each sine is computed from the edge's time (a 50 Ohm source drives about 20 fF, 1 ps); the
* figures use the offsets measured at the samplers' inputs.
* Figures (run 3): sample_point_ps (the decision point, negative before the clock crossing: the mean over the
* two directions of the midpoint between the latest offset that took the crossing and the earliest that did
* not), rise_fall_ps (rising less falling decision point), aperture_ps (the wider of the two directions'
* windows between those two offsets: a crossing further than this from the decision point resolves right),
* misordered (samples that disagree with one decision point in their direction), bracketed (1 when both runs
* found both answers in both directions; 0 makes the figures above meaningless), peak_errors (samples of the
* data at its peak, 102 ns edge, that read low), unresolved (a q at 3 ns after an edge or at the end of a
* cycle that is neither below 25% nor above 75% of vdd), hold_errors (q at the end of the 92 ns edge's
* cycle differs from q at 3 ns), q_delay_ns (the latest q edge after the 92 ns edge), resolve_ns (the latest
* time after an edge at which a master's outputs first stand 0.18 V apart, about three quarters of its held swing;
* 0.3 V for the former cell, which held 0.4 V), edge_ns (the clock crossing after
* the source's 50% point), power_mw of sampler 0 (power25_mw from vdd25, power12_mw from vdd12) over the
* 92 ns edge's cycle; the ring-side load in each clock state: load_q_hold_fc and load_q_track_fc, the charge
* into sampler 0's inputs over a rising half-cycle of each (from its source's trough to its peak, the mean of
* inp and inn) 2 ns after the 92 ns edge (clock high, the master holds) and 7 ns after it (clock low, the
* master tracks), and load_step_pct, the track's less the hold's in percent of the hold's (a sampler whose
* load changes with its clock moves the ring's frequency at every reference edge: the cell with one clocked
* master tail read 43% here, 1.3 fC against 1.9 fC, and the ring in the mpd bench's circuit ran 1.05% slower
* with the clock held low than held high). Breakdown: vce_NAME_v, each HBT's largest collector-emitter voltage
* over the ten samplers from 52 ns on (runs 2 and 3), the settled circuit's (the bias's start before it: at
* slow the ref2cml bench read its npn13G2v tails near 2.4 V while their bases were low); vce_max_v the largest
* of the npn13G2, vce_hv_max_v of the npn13G2v. Saturation: vbc_NAME_v, each HBT's largest base-collector
* voltage v(b) - v(c) over the same window (positive: the junction forward; the cell's header gives the
* model's forward-active range), vbc_max_v the largest of all.
* Run time (signoff sim, one core, 2026-12-21, the cell with degenerated latches, 7 to 11 runs on the machine's
* eight cores): 842 s at typical, 736 s at slow, 786 s at fast; the former cell in the former bench on the same
* machine, later that day, 762, 364 and 721 s (1146, 1141 and 1150 s on 2026-12-20). Figures: the cell's header.
*---- models
* supplied by signoff: the kit's models at the corner, and the cells
*---- parameters
.param fin=2.025e9
.csparam vddc={vdd}
.csparam vdmidc={vdd25-0.16}
* the phases' level: sines about vdd25 - 0.16 V, 0.15 V amplitude a side
.param vdmid={vdd25-0.16} vdamp=0.15
.param ph0=0
.param ph1=0
.param ph2=0
.param ph3=0
.param ph4=0
.param ph5=0
.param ph6=0
.param ph7=0
.param ph8=0
.param ph9=0
.option method=trap klu
*---- stimulus
* supplies ramp up in 1 ns (the power-up every run starts with)
Vd25 vdd25 0 pwl(0 0 1n {vdd25})
Vd12 vdd12 0 pwl(0 0 1n {vdd})
* bias: enabled, ladder off; each current sink goes to its user's supply
Xb vdd12 0 0 0 0 0 0 vcm vbcs vrefsw vdd25 vdd25 vdd12 vdd12 vdd25 vdd12 0 bias
* reference: 100 MHz behind 50 Ohm, 80 ps edges, rising edges from 2 ns; refbuf and ref2cml make the clock
Vref rs 0 pulse(0 {vdd} 2n 80p 80p 4.92n 10n)
Rref rs ref_in 50
Xrb ref_in ref vdd12 0 refbuf
Xr2c ref ckp ckn vbcs vdd25 vdd12 0 ref2cml
* the data: phase k's sines (phase set by the control section)
Vdp0 dp0 0 sin({vdmid} {vdamp} {fin} 0 0 {ph0})
Vdn0 dn0 0 sin({vdmid} {-vdamp} {fin} 0 0 {ph0})
Rdp0 dp0 ip0 50
Rdn0 dn0 in0 50
Vdp1 dp1 0 sin({vdmid} {vdamp} {fin} 0 0 {ph1})
Vdn1 dn1 0 sin({vdmid} {-vdamp} {fin} 0 0 {ph1})
Rdp1 dp1 ip1 50
Rdn1 dn1 in1 50
Vdp2 dp2 0 sin({vdmid} {vdamp} {fin} 0 0 {ph2})
Vdn2 dn2 0 sin({vdmid} {-vdamp} {fin} 0 0 {ph2})
Rdp2 dp2 ip2 50
Rdn2 dn2 in2 50
Vdp3 dp3 0 sin({vdmid} {vdamp} {fin} 0 0 {ph3})
Vdn3 dn3 0 sin({vdmid} {-vdamp} {fin} 0 0 {ph3})
Rdp3 dp3 ip3 50
Rdn3 dn3 in3 50
Vdp4 dp4 0 sin({vdmid} {vdamp} {fin} 0 0 {ph4})
Vdn4 dn4 0 sin({vdmid} {-vdamp} {fin} 0 0 {ph4})
Rdp4 dp4 ip4 50
Rdn4 dn4 in4 50
Vdp5 dp5 0 sin({vdmid} {vdamp} {fin} 0 0 {ph5})
Vdn5 dn5 0 sin({vdmid} {-vdamp} {fin} 0 0 {ph5})
Rdp5 dp5 ip5 50
Rdn5 dn5 in5 50
Vdp6 dp6 0 sin({vdmid} {vdamp} {fin} 0 0 {ph6})
Vdn6 dn6 0 sin({vdmid} {-vdamp} {fin} 0 0 {ph6})
Rdp6 dp6 ip6 50
Rdn6 dn6 in6 50
Vdp7 dp7 0 sin({vdmid} {vdamp} {fin} 0 0 {ph7})
Vdn7 dn7 0 sin({vdmid} {-vdamp} {fin} 0 0 {ph7})
Rdp7 dp7 ip7 50
Rdn7 dn7 in7 50
Vdp8 dp8 0 sin({vdmid} {vdamp} {fin} 0 0 {ph8})
Vdn8 dn8 0 sin({vdmid} {-vdamp} {fin} 0 0 {ph8})
Rdp8 dp8 ip8 50
Rdn8 dn8 in8 50
Vdp9 dp9 0 sin({vdmid} {vdamp} {fin} 0 0 {ph9})
Vdn9 dn9 0 sin({vdmid} {-vdamp} {fin} 0 0 {ph9})
Rdp9 dp9 ip9 50
Rdn9 dn9 in9 50
*---- DUT
* sampler 0 on its own supply meters
Vm25 vdd25 vd25s 0
Vm12 vdd12 vd12s 0
Xs0 ip0 in0 ckp ckn q0 vbcs vd25s vd12s 0 mpd_sampler
Xs1 ip1 in1 ckp ckn q1 vbcs vdd25 vdd12 0 mpd_sampler
Xs2 ip2 in2 ckp ckn q2 vbcs vdd25 vdd12 0 mpd_sampler
Xs3 ip3 in3 ckp ckn q3 vbcs vdd25 vdd12 0 mpd_sampler
Xs4 ip4 in4 ckp ckn q4 vbcs vdd25 vdd12 0 mpd_sampler
Xs5 ip5 in5 ckp ckn q5 vbcs vdd25 vdd12 0 mpd_sampler
Xs6 ip6 in6 ckp ckn q6 vbcs vdd25 vdd12 0 mpd_sampler
Xs7 ip7 in7 ckp ckn q7 vbcs vdd25 vdd12 0 mpd_sampler
Xs8 ip8 in8 ckp ckn q8 vbcs vdd25 vdd12 0 mpd_sampler
Xs9 ip9 in9 ckp ckn q9 vbcs vdd25 vdd12 0 mpd_sampler
*---- loads
* each q: a logic input (a standard-cell-sized inverter) plus 10 fF of wire
XMln0 qb0 q0 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp0 qb0 q0 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwq0 q0 0 10f
XMln1 qb1 q1 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp1 qb1 q1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwq1 q1 0 10f
XMln2 qb2 q2 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp2 qb2 q2 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwq2 q2 0 10f
XMln3 qb3 q3 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp3 qb3 q3 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwq3 q3 0 10f
XMln4 qb4 q4 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp4 qb4 q4 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwq4 q4 0 10f
XMln5 qb5 q5 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp5 qb5 q5 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwq5 q5 0 10f
XMln6 qb6 q6 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp6 qb6 q6 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwq6 q6 0 10f
XMln7 qb7 q7 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp7 qb7 q7 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwq7 q7 0 10f
XMln8 qb8 q8 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp8 qb8 q8 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwq8 q8 0 10f
XMln9 qb9 q9 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp9 qb9 q9 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwq9 q9 0 10f
* ref's other load in the top: the pfd's input, a logic input, and 10 fF of wire
XMrn refl ref 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrp refl ref vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwref ref 0 10f
*---- measures
.control
* meas results go to meas.log; values carried from one pause to the next are variables (set)
* One transient with two pauses (stop, then alter the data sources and resume): the clock edge at 32 ns places
* run 2's data, run 2 takes the edges at 52, 62 and 72 ns, run 3 those at 92, 102 and 112 ns; the edges at 42
* and 82 ns each give the samplers the held value from before the next crossing.
let vdm = vdmidc
let vda = 0.15
let vdna = -0.15
stop when time = 34.5n
stop when time = 76n
tran 2p 116n 0 2p uic
* --- pause 1 (34.5 ns): the clock edge at 32 ns; run 2's edges stand 20, 30 and 40 ns after it
let dck = v(ckp) - v(ckn)
meas tran te0 when dck=0 rise=1 td=30n >> meas.log
let te1 = te0 + 20n
set te = "$&te1"
set cenr = 0
set cenf = 0
* --- run 2: coarse offsets at 2.025 GHz (the falling crossings at the 72 ns edge stand at the same offsets)
let offs = vector(10)
let offs[0] = -50e-12
let offs[1] = -35e-12
let offs[2] = -20e-12
let offs[3] = -5e-12
let offs[4] = 10e-12
let offs[5] = 25e-12
let offs[6] = 40e-12
let offs[7] = 55e-12
let offs[8] = 70e-12
let offs[9] = 85e-12
let k = 0
while k lt 10
  let tx = $te + 0 + offs[k]
  let phk = -360*2.025e9*tx
  let phk = phk - 360*floor(phk/360)
  alter @vdp{$&k}[sin] = [ $&vdm $&vda 2.025e9 0 0 $&phk ]
  alter @vdn{$&k}[sin] = [ $&vdm $&vdna 2.025e9 0 0 $&phk ]
  let k = k + 1
end
resume
* --- pause 2 (76 ns): run 2's brackets
let dck = v(ckp) - v(ckn)
meas tran ta when dck=0 rise=1 td=50n >> meas.log
meas tran tm when dck=0 rise=2 td=50n >> meas.log
meas tran tb when dck=0 rise=3 td=50n >> meas.log
let vh = vddc
let vhalf = vh/2
let lr = -1
let sr = 1
let lf = -1
let sf = 1
let okr = vector(2)*0
let okf = vector(2)*0
let o1s = vector(10)
let o2s = vector(10)
let t1s = vector(10)
let t2s = vector(10)
let k = 0
while k lt 10
  let dk = v(ip{$&k}) - v(in{$&k})
  let qk = v(q{$&k})
  let tsa = ta - 0.3/2.025e9 + $cenr
  let tsb = tb - 0.3/2.025e9 + $cenf
  meas tran c1 when dk=0 rise=1 td=$&tsa >> meas.log
  meas tran c2 when dk=0 fall=1 td=$&tsb >> meas.log
  let o1s[k] = c1 - ta
  let o2s[k] = c2 - tb
  let t13 = ta + 3n
  let t23 = tb + 3n
  meas tran q13 find qk at=$&t13 >> meas.log
  meas tran q23 find qk at=$&t23 >> meas.log
  let t1s[k] = q13 gt vhalf
  let t2s[k] = q23 lt vhalf
  let k = k + 1
end
* the brackets: lr (latest taken) and sr (earliest not taken), rising; lf and sf, falling
let k = 0
while k lt 10
  if t1s[k] gt 0
    if okr[0] eq 0 or o1s[k] gt lr
      let lr = o1s[k]
    end
    let okr[0] = 1
  else
    if okr[1] eq 0 or o1s[k] lt sr
      let sr = o1s[k]
    end
    let okr[1] = 1
  end
  if t2s[k] gt 0
    if okf[0] eq 0 or o2s[k] gt lf
      let lf = o2s[k]
    end
    let okf[0] = 1
  else
    if okf[1] eq 0 or o2s[k] lt sf
      let sf = o2s[k]
    end
    let okf[1] = 1
  end
  let k = k + 1
end
let br = okr[0]*okr[1]*okf[0]*okf[1]
let dr = (lr + sr)/2
let df = (lf + sf)/2
set br2 = "$&br"
if br eq 0
  let dr = 0
  let df = 0
end
set cenr = "$&dr"
set cenf = "$&df"
* run 3's frequency: 40.5 periods from the rising decision point at its first edge to the falling one at its third
let fd = 40.5/(20n + df - dr)
set fd = "$&fd"
echo run 2: decision point rising $&dr s, falling $&df s, bracketed $&br, run 3 at $&fd Hz
echo clock edge: from pause 1 $te s, run 2 $&ta s
* run 3 places its data from run 2's clock edge, 40 ns on
set te2 = "$&ta"
* --- run 3: fine offsets about each direction's decision point, at the edges 40 ns after run 2's
let offs = vector(10)
let offs[0] = -9e-12
let offs[1] = -7e-12
let offs[2] = -5e-12
let offs[3] = -3e-12
let offs[4] = -1e-12
let offs[5] = 1e-12
let offs[6] = 3e-12
let offs[7] = 5e-12
let offs[8] = 7e-12
let offs[9] = 9e-12
let k = 0
while k lt 10
  let tx = $te2 + 40n + $cenr + offs[k]
  let phk = -360*$fd*tx
  let phk = phk - 360*floor(phk/360)
  alter @vdp{$&k}[sin] = [ $&vdm $&vda $fd 0 0 $&phk ]
  alter @vdn{$&k}[sin] = [ $&vdm $&vdna $fd 0 0 $&phk ]
  let k = k + 1
end
resume
let dck = v(ckp) - v(ckn)
meas tran ta when dck=0 rise=1 td=90n >> meas.log
meas tran tm when dck=0 rise=2 td=90n >> meas.log
meas tran tb when dck=0 rise=3 td=90n >> meas.log
let nunres = 0
let npeak = 0
let nhold = 0
let qdel = 0
let tres = 0
let vh = vddc
let vhalf = vh/2
let lr = -1
let sr = 1
let lf = -1
let sf = 1
let okr = vector(2)*0
let okf = vector(2)*0
let o1s = vector(10)
let o2s = vector(10)
let t1s = vector(10)
let t2s = vector(10)
let k = 0
while k lt 10
  let dk = v(ip{$&k}) - v(in{$&k})
  let qk = v(q{$&k})
  let tsa = ta - 0.3/2.025e9 + $cenr
  let tsb = tb - 0.3/2.025e9 + $cenf
  meas tran c1 when dk=0 rise=1 td=$&tsa >> meas.log
  meas tran c2 when dk=0 fall=1 td=$&tsb >> meas.log
  let o1s[k] = c1 - ta
  let o2s[k] = c2 - tb
  let t13 = ta + 3n
  let t23 = tb + 3n
  meas tran q13 find qk at=$&t13 >> meas.log
  meas tran q23 find qk at=$&t23 >> meas.log
  let t1s[k] = q13 gt vhalf
  let t2s[k] = q23 lt vhalf
  let t1e = tm - 0.1n
  let tm3 = tm + 3n
  meas tran qm3 find qk at=$&tm3 >> meas.log
  let npeak = npeak + (qm3 lt vhalf)
  let nunres = nunres + ((qm3 gt 0.25*vh) and (qm3 lt 0.75*vh))
  meas tran q1e find qk at=$&t1e >> meas.log
  let nunres = nunres + ((q13 gt 0.25*vh) and (q13 lt 0.75*vh)) + ((q1e gt 0.25*vh) and (q1e lt 0.75*vh))
  let nunres = nunres + ((q23 gt 0.25*vh) and (q23 lt 0.75*vh))
  let nhold = nhold + ((q13 gt vhalf) ne (q1e gt vhalf))
  * q's edge after the 92 ns edge, where a sampler that took the crossing rises
  if q13 gt vhalf
    meas tran tq when qk=$&vhalf rise=1 td=$&ta >> meas.log
    if tq - ta gt qdel
      let qdel = tq - ta
    end
  end
  * the master's resolution after each edge
  let dmk = abs(v(xs{$&k}.mp) - v(xs{$&k}.mn))
  let tcl = ta
  while tcl lt tb + 1n
    let tend = tcl + 3n
    meas tran dmin min dmk from=$&tcl to=$&tend >> meas.log
    if dmin lt 0.18
      meas tran tr3 when dmk=0.18 rise=1 td=$&tcl >> meas.log
      if tr3 - tcl gt tres
        let tres = tr3 - tcl
      end
    end
    let tcl = tcl + 10n
  end
  let k = k + 1
end
* the brackets: lr (latest taken) and sr (earliest not taken), rising; lf and sf, falling
let k = 0
while k lt 10
  if t1s[k] gt 0
    if okr[0] eq 0 or o1s[k] gt lr
      let lr = o1s[k]
    end
    let okr[0] = 1
  else
    if okr[1] eq 0 or o1s[k] lt sr
      let sr = o1s[k]
    end
    let okr[1] = 1
  end
  if t2s[k] gt 0
    if okf[0] eq 0 or o2s[k] gt lf
      let lf = o2s[k]
    end
    let okf[0] = 1
  else
    if okf[1] eq 0 or o2s[k] lt sf
      let sf = o2s[k]
    end
    let okf[1] = 1
  end
  let k = k + 1
end
let br = okr[0]*okr[1]*okf[0]*okf[1]
let dr = (lr + sr)/2
let df = (lf + sf)/2
* samples that disagree with one decision point in each direction
let nmis = 0
let k = 0
while k lt 10
  let nmis = nmis + ((t1s[k] gt 0) and (o1s[k] gt sr)) + ((t1s[k] eq 0) and (o1s[k] lt lr))
  let nmis = nmis + ((t2s[k] gt 0) and (o2s[k] gt sf)) + ((t2s[k] eq 0) and (o2s[k] lt lf))
  let k = k + 1
end
let p25 = i(vm25)*v(vdd25)
let p12 = i(vm12)*v(vdd12)
meas tran pa25 avg p25 from=$&ta to=$&tm >> meas.log
meas tran pa12 avg p12 from=$&ta to=$&tm >> meas.log
* the ring-side load in each clock state: the charge into sampler 0's inputs over a rising half-cycle of each
* input (from its source's trough to its peak), 2 ns after the 92 ns edge (clock high: the master holds) and
* 7 ns after it (clock low: the master tracks)
let tper = 1/$fd
let qlh = 0
let qll = 0
let tw = ta + 2n
let twe = tw + tper
meas tran tl1 min_at v(dp0) from=$&tw to=$&twe >> meas.log
let tle = tl1 + tper/2
meas tran qa integ i(vdp0) from=$&tl1 to=$&tle >> meas.log
meas tran tl2 min_at v(dn0) from=$&tw to=$&twe >> meas.log
let tle = tl2 + tper/2
meas tran qb integ i(vdn0) from=$&tl2 to=$&tle >> meas.log
let qlh = -(qa + qb)/2
let tw = ta + 7n
let twe = tw + tper
meas tran tl1 min_at v(dp0) from=$&tw to=$&twe >> meas.log
let tle = tl1 + tper/2
meas tran qa integ i(vdp0) from=$&tl1 to=$&tle >> meas.log
meas tran tl2 min_at v(dn0) from=$&tw to=$&twe >> meas.log
let tle = tl2 + tper/2
meas tran qb integ i(vdn0) from=$&tl2 to=$&tle >> meas.log
let qll = -(qa + qb)/2
let load_q_hold_fc = qlh*1e15
let load_q_track_fc = qll*1e15
let load_step_pct = (qll - qlh)/qlh*100
* vbcs across the measured window: its mean over 4 ns before the first measured edge and before the last (the same
* phase of the reference), the latter less the former: the bias's settling left in the window
let tw5 = $te2 - 5n
let tw1 = $te2 - 1n
meas tran vbwa avg v(vbcs) from=$&tw5 to=$&tw1 >> meas.log
let tw5 = tb - 5n
let tw1 = tb - 1n
meas tran vbwb avg v(vbcs) from=$&tw5 to=$&tw1 >> meas.log
let vbcs_drift_mv = (vbwb - vbwa)*1e3
let sample_point_ps = (dr + df)/2*1e12
let rise_fall_ps = (dr - df)*1e12
let aperture_ps = abs(sr - lr)*1e12
if abs(sf - lf) gt abs(sr - lr)
  let aperture_ps = abs(sf - lf)*1e12
end
let misordered = nmis
let peak_errors = npeak
let bracketed = br*$br2
let unresolved = nunres
let hold_errors = nhold
let q_delay_ns = qdel*1e9
let resolve_ns = tres*1e9
let edge_ns = (ta - 92.04e-9)*1e9
let power_mw = (pa25 + pa12)*1e3
let power25_mw = pa25*1e3
let power12_mw = pa12*1e3
print sample_point_ps rise_fall_ps aperture_ps misordered bracketed
print peak_errors unresolved hold_errors q_delay_ns resolve_ns edge_ns power_mw power25_mw power12_mw
print load_q_hold_fc load_q_track_fc load_step_pct vbcs_drift_mv
* each HBT of a sampler: name, collector, emitter (the cell's nets), 1 for an npn13G2v; its largest v(c) - v(e) in
* runs 2 and 3, from 52 ns on (the supplies' ramp and the bias's start before it), over all ten samplers, and the
* largest of each kind
* (vce_max_v: npn13G2, vce_hv_max_v: npn13G2v)
set hn = ( qtd qm1 qm2 qtm qcm1 qcm2 qk1 qk2 qcm3 qm3 qm4 qts qcs1 qcs2 qs1 qs2 qs3 qs4 )
set hc = ( td an ap tm k1 k2 mp mn hm mn mp ts es hs sn sp sn sp )
set he = ( etm td td etm tm tm k1 k2 tm hm3 hm4 ets ts ts es es hs3 hs4 )
set hb = ( vbcs ip in vbcs ckn ckn vdd25 vdd25 ckp mp mn vbcs ckp ckn mp mn sp sn )
set hk = ( 1 2 3 1 1 1 1 1 1 0 0 1 1 1 0 0 0 0 )
set hv = ( 1 0 0 1 0 0 0 0 0 0 0 1 0 0 0 0 0 0 )
set nh = 18
let vce_max_v = 0
let vce_hv_max_v = 0
let vbc_max_v = -9
let k = 1
while k le $nh
  let vkm = 0
  let vbm = -9
  let j = 0
  while j lt 10
    let vx = v(xs{$&j}.$hc[$&k]) - v(xs{$&j}.$he[$&k])
    meas tran vk max vx from=52n >> meas.log
    if vk gt vkm
      let vkm = vk
    end
    if $hk[$&k] eq 0
      let vx = v(xs{$&j}.$hb[$&k]) - v(xs{$&j}.$hc[$&k])
    end
    if $hk[$&k] eq 1
      let vx = v($hb[$&k]) - v(xs{$&j}.$hc[$&k])
    end
    if $hk[$&k] eq 2
      let vx = v(ip{$&j}) - v(xs{$&j}.$hc[$&k])
    end
    if $hk[$&k] eq 3
      let vx = v(in{$&j}) - v(xs{$&j}.$hc[$&k])
    end
    meas tran vk max vx from=52n >> meas.log
    if vk gt vbm
      let vbm = vk
    end
    let j = j + 1
  end
  echo vce_$hn[$&k]_v = $&vkm
  echo vbc_$hn[$&k]_v = $&vbm
  if $hv[$&k] eq 0 and vkm gt vce_max_v
    let vce_max_v = vkm
  end
  if $hv[$&k] eq 1 and vkm gt vce_hv_max_v
    let vce_hv_max_v = vkm
  end
  if vbm gt vbc_max_v
    let vbc_max_v = vbm
  end
  let k = k + 1
end
print vce_max_v vce_hv_max_v vbc_max_v
.endc
.end
