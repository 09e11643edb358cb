* cml2cmos: the divider's 375 to 875 MHz CML clock to 1.2 V CMOS, loaded by div5's input; duty cycle, edges, power
*
* The chain is the feedback divider's: a CML stand-in for the ring at 1.5, 2.0 and 3.5 GHz -> cml_div2 -> cml_div2
* -> cml2cmos -> a copy of div5's input stage (an sg13_lv inverter 1u/2u) with 10 fF of wire. The stand-in is an
* npn13G2 pair with rppd loads (an npn13G2v tail of 4 units, 1.0 kOhm: 0.4 V single-ended) fed by a sine behind 50 Ohm that
* switches it fully (a pulse source stopped the div2 bench's transient at one of its corners). Duty cycle and
* 10-90% edges are measured on two whole periods from 8 ns on; start_ns is the first edge of out (from the operating point).
* Run time: 58 s at typical, 65 s at slow, 56 s at fast (signoff sim, one core, 2026-12-19, with other runs on the
* machine's other cores).
*------------------------------------------------------------ models
* supplied by signoff: the kit's models at the corner, and the cells
*------------------------------------------------------------ parameters
.param fin=2e9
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
XRst ste 0 0 rppd w=1u l=1.855u
XRla vdd25 ip 0 rppd w=1u l=3.71u
XRlb vdd25 in 0 rppd w=1u l=3.71u
Cwsp ip 0 10f
Cwsn in 0 10f
* the two divider stages
Xd1 ip in o1p o1n vbcs vdd25 0 cml_div2
Xd2 o1p o1n o2p o2n vbcs vdd25 0 cml_div2
*------------------------------------------------------------ DUT
Vm12 vdd12 vdc 0
Vm25 vdd25 vdb 0
Xc o2p o2n ck vbcs vdb vdc 0 cml2cmos
*------------------------------------------------------------ loads
* a copy of div5's input stage (sg13_lv inverter 1u/2u) and the wire to it (100 um, 10 fF)
XMln ckb ck 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlp ckb ck vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwck ck 0 10f
*------------------------------------------------------------ measures
.control
* results are kept in variables: each tran makes a new plot, and a vector stays in the plot it was made in.
* meas results go to meas.log (a failed meas still reports on the log)
set dmin = 100
set dmax = 0
set trmax = 0
set tfmax = 0
foreach f 1.5e9 2.0e9 3.5e9
  alterparam fin = $f
  reset
  let tst = 8e-9 + 14/$f
  tran 2p $&tst
  let vh = v(vdd12)[0]
  let v10 = 0.1*vh
  let v50 = 0.5*vh
  let v90 = 0.9*vh
  meas tran r1 when v(ck)=$&v50 rise=1 td=8n >> meas.log
  meas tran f1 when v(ck)=$&v50 fall=1 td=$&r1 >> meas.log
  meas tran r2 when v(ck)=$&v50 rise=1 td=$&f1 >> meas.log
  meas tran f2 when v(ck)=$&v50 fall=1 td=$&r2 >> meas.log
  meas tran r3 when v(ck)=$&v50 rise=1 td=$&f2 >> meas.log
  meas tran tr trig v(ck) val=$&v10 rise=1 td=8n targ v(ck) val=$&v90 rise=1 td=8n >> meas.log
  meas tran tf trig v(ck) val=$&v90 fall=1 td=8n targ v(ck) val=$&v10 fall=1 td=8n >> meas.log
  let duty = ((f1 - r1) + (f2 - r2))/(r3 - r1)
  let fck = 2/(r3 - r1)
  if duty < $dmin
    set dmin = $&duty
  end
  if duty > $dmax
    set dmax = $&duty
  end
  if tr > $trmax
    set trmax = $&tr
  end
  if tf > $tfmax
    set tfmax = $&tf
  end
  if $f = 2.0e9
    meas tran st when v(ck)=$&v50 cross=1 >> meas.log
    meas tran hi max v(ck) from=8n >> meas.log
    meas tran lo min v(ck) from=8n >> meas.log
    let p12 = i(vm12)*v(vdd12)
    let p25 = i(vm25)*v(vdd25)
    meas tran pa12 avg p12 from=8n >> meas.log
    meas tran pa25 avg p25 from=8n >> meas.log
    set duty2g = $&duty
    set f2g = $&fck
    set start = $&st
    set vhi = $&hi
    set vlo = $&lo
    set p12 = $&pa12
    set p25 = $&pa25
  end
end
let duty_pct = $duty2g*100
let duty_min_pct = $dmin*100
let duty_max_pct = $dmax*100
let rise_ps = $trmax*1e12
let fall_ps = $tfmax*1e12
let fout_mhz = $f2g*1e-6
let vhigh_v = $vhi
let vlow_v = $vlo
let start_ns = $start*1e9
let power_mw = $p12*1e3
let power25_mw = $p25*1e3
print duty_pct duty_min_pct duty_max_pct rise_ps fall_ps fout_mhz vhigh_v vlow_v start_ns power_mw power25_mw
.endc
.end
