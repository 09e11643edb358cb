* loop_pump: the pfd and both pumps driven as the top drives them, at the calibration's vint and pc: the static phase
* error, the pumps' currents, the pfd's overlap and delays, refbuf's delay
*
* The circuit is the top's from the reference pin to the loop filter: ref_in from a 100 MHz source behind 50 Ohm
* with 200 ps edges into the pad's 100 fF (the loop bench's reference) - refbuf - ref, loaded as in the top (the
* pfd, ref2cml, the logic's reference input, 10 fF of wire); fb from div5, made as the top makes it (a CML stand-in
* for the ring's p0/p5 at 2.0 GHz - cml_div2 - cml_div2 - cml2cmos - div5: sim/divchain.sp's chain and stand-in),
* loaded as in the top (the pfd, the logic's clock input, 10 fF of wire); the pfd's outputs straight into cp_int and
* cp_prop (the top has no wire estimate there); cp_int through a 0 V meter (Vmi) into lf's vint, cp_prop through
* another (Vmp) into lf's vprop, the bias block's vint pin (its ladder's force switch, off) through a third (Vml);
* the top's 10 fF of wire on vint, vprop and vcm. vint starts at vint0 (.ic: the calibration's vint of 2.0 GHz) and
* then runs free; pc is the calibration's. Not here: v2i_int and v2i_prop (MOS gates on vint, vprop and vcm: no DC
* load; their gates' few fF against lf's 70 pF and 1.5 pF), the ring, the samplers behind ref2cml's CML driver
* (they load ckp/ckn, which bear on nothing measured here). vbcs carries the top's load: the blocks here (two
* cml_div2, cml2cmos, ref2cml) and, for the others (ten cml_buf, ten mpd_sampler, four div_dummy: 204 unit areas,
* the bias bench's count), npn13G2v tails of that area (vbcs_load.inc's form).
* Why this and not the pump and pfd benches: those drive the pfd from sources with 60 ps edges behind 50 Ohm on
* both inputs, while the top's ref comes from refbuf and its fb from div5; the model settled to another static error
* than the transistor loop (the note "The model's static phase error was not its benches'").
* Timeline: from the operating point (div5 held in reset, the reference off: the pfd idle). Stop at 9 ns: the
*   chain runs; c500's last rising edge places div5's release at trel, midway between two of its rising edges
*   after 10 ns, so that fb's first rising edge is launched by the second c500 edge after it (div5's header), and
*   the reference's first edge at the pfd is placed on it (from guesses of div5's, the source's and refbuf's
*   delays). Stop 17 ns after fb's first edge: cycle 1's error at the pins moves the reference by what the guesses
*   missed. Cycles (fb's rising edge k, 10 ns apart; ref's edge e_k before it, e fb late positive):
*     0, 1    the start (e about 0 from the guesses);  2 e = 0 (settle);
*     3, 4, 5 e = 0, +50, -50 ps: the static error, where cp_int's charge per cycle is zero (a line through the three);
*     6 .. 9  e = +1, +2, -1, -2 ns: each pump's up current from its charge at +2 less +1 ns over their time, its dn
*             current from -2 and -1 ns (the pump bench's pulse pairs: the common reset pulse and the switching
*             charge cancel).
*   The reference's phase is a bench voltage (Bph: ns since its first edge, moved by Vtd0 at the stops) plus each
*   cycle's offset over the cycle's window (Bof: [10 k - 2.5, 10 k + 7.5) ns, where the reference is low at both
*   ends for |e| < 2.5 ns), as the loop bench's reference is made.
* Prints pump_end_ns, pump_cycles and pump_pc (the code read from the pc pins at the run's end).
* Table loop_pump.txt (the bench's script, sim/loop_prestage.py, computes every figure from it), one row a cycle:
*   cycle, e_nom_ps (the planned offset), tk_ns (fb's nominal edge: fb's first edge plus 10 ns a cycle), the vdd/2
*   rising crossings of ref_in, ref and fb and up's and dn's rising and falling vdd/2 crossings, each in ps from tk
*   (echo writes six digits), cp_int's and cp_prop's charge over the cycle (fC: from 3 ns before tk to 7 ns after it,
*   from the running integrals: see measures), the ladder's mean current into vint (nA), vcm's, vint's and vprop's
*   means (V). A crossing not found is written
*   as fail (the script refuses the table).
* Time step: at most 10 ps, trap, reltol 1e-4 (the pump bench's tolerance; its note on the time step: the pulse
*   pairs' mismatch moved with the time points at 50 ps). At typical (vint 0.6296 V, pc 9) the static error read
*   -11.50 ps at 10 ps and -11.49 ps at 2 ps (copies of the run deck, 2026-12-21; the 2 ps run 596 s of CPU).
* Figures (the bench loop_pre at commit 0721a24, a commit of the pre-stage's branch not in the project's main yet,
*   `signoff sim` at each corner, 2026-12-21, schematic; typical / slow / fast, at vint 0.6296 / 0.6595 / 0.6975 V and
*   pc 9 / 11 / 7): the static error -11.50 / -13.35 / -6.54 ps, cp_int's charge slope there 19.9 / 18.4 / 21.9 uA;
*   cp_int up 19.87 / 18.26 / 21.82 uA, dn 20.00 / 18.21 / 21.93 uA; cp_prop up 49.96 / 54.38 / 45.48 uA, dn 49.41 /
*   54.24 / 44.83 uA; the pfd's overlap 212.2 / 293.1 / 156.3 ps, ref to up 123.4 / 172.5 / 91.2 ps, fb to dn 135.2 /
*   189.5 / 99.3 ps; refbuf's rising delay 153.5 / 197.9 / 120.9 ps; the ladder's leakage into vint 0.066 / 3.07 /
*   0.137 nA (0.47 / 0.44 / 0.52% of cp_int's charge into the force switch's capacitance besides); vcm 0.5999 /
*   0.5698 / 0.6299 V; 172 / 138 / 182 s of CPU. The pump bench, with 60 ps sources on both inputs, put cp_int's
*   static offset at +1.88 ps at vint 0.6 V and +8.72 ps at 0.9 V at typical (the note "The model's static phase error
*   was not its benches'"): driven as the top drives it, the pfd moves it by some 13 to 14 ps.
*---- models
* supplied by the command: the kit's models at the corner, and the cells
*---- parameters
* vint0: the calibration's vint of 2.0 GHz; pc: its proportional code
.param vint0=0.6 pc=8
* each cycle's offset e_k (ns, fb late), the reference's edges (ns)
.param o0=0 o1=0 o2=0 o3=0 o4=0.05 o5=-0.05 o6=1 o7=2 o8=-1 o9=-2
.param trn=0.2
.csparam vddc={vdd}
*---- stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
Vdl vddl 0 {vdd}
Ven en 0 {vdd}
Vfor force 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
Vhold hold 0 0
Vpc0 pc0 0 {vdd*(pc - 2*floor(pc/2))}
Vpc1 pc1 0 {vdd*(floor(pc/2) - 2*floor(pc/4))}
Vpc2 pc2 0 {vdd*(floor(pc/4) - 2*floor(pc/8))}
Vpc3 pc3 0 {vdd*floor(pc/8)}
* the times the run chooses at its stops (ns): the reference's first source edge, div5's release
Vtd0 ntd0 0 dc 1e4
Vtrel ntrel 0 dc 1e4
Rtd0 ntd0 0 1meg
Rtrel ntrel 0 1meg
* the reference: phase (ns) and each cycle's offset, an ideal source behind 50 Ohm into the pad's 100 fF, 200 ps edges
Bph rph 0 V = time*1e9 - v(ntd0)
Rph rph 0 1meg
Bof rof 0 V = o0*(u(v(rph)+2.5) - u(v(rph)-7.5)) + o1*(u(v(rph)-7.5) - u(v(rph)-17.5))
+ + o2*(u(v(rph)-17.5) - u(v(rph)-27.5)) + o3*(u(v(rph)-27.5) - u(v(rph)-37.5))
+ + o4*(u(v(rph)-37.5) - u(v(rph)-47.5)) + o5*(u(v(rph)-47.5) - u(v(rph)-57.5))
+ + o6*(u(v(rph)-57.5) - u(v(rph)-67.5)) + o7*(u(v(rph)-67.5) - u(v(rph)-77.5))
+ + o8*(u(v(rph)-77.5) - u(v(rph)-87.5)) + o9*(u(v(rph)-87.5) - u(v(rph)-97.5))
Rof rof 0 1meg
Bs rs 0 V = v(rph) + v(rof)
Rs rs 0 1meg
Bref refsrc 0 V = {vdd}*u(v(rs))*(min(max((v(rs) - 10*floor(v(rs)/10))/trn, 0), 1)
+ - min(max((v(rs) - 10*floor(v(rs)/10) - 5)/trn, 0), 1))
Rref refsrc ref_in 50
Cpad ref_in 0 100f
* div5's reset, released at trel with a 100 ps edge
Brst rstb 0 V = {vdd}*min(max((time*1e9 - v(ntrel))/0.1, 0), 1)
* the CML stand-in for the ring's p0/p5 at 2.0 GHz (sim/divchain.sp's: an npn13G2 pair with rppd loads, 4 unit
* tails, switched fully by a sine behind 50 Ohm, 10 fF of wire a side)
Vsp sp 0 sin(1.5 0.5 2e9 0 0 90)
Vsn sn 0 sin(1.5 -0.5 2e9 0 0 90)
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
*---- DUT
Xb en force tap0 tap1 tap2 tap3 vintb vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 0 bias
Vml vintb vint 0
Xrb ref_in ref vdd12 0 refbuf
Xpfd ref fb up upb dn dnb vdd12 0 pfd
Xcpi up upb dn dnb hold vint_cp ib_int vdd12 0 cp_int
Xcpp up upb dn dnb hold pc0 pc1 pc2 pc3 vprop_cp vcm ib_prop vdd12 0 cp_prop
Vmi vint_cp vint 0
Vmp vprop_cp vprop 0
Xlf vint vprop vcm 0 lf
Xd1 ip in d1p d1n vbcs vdd25 0 cml_div2
Xd2 d1p d1n d2p d2n vbcs vdd25 0 cml_div2
Xc2c d2p d2n c500 vbcs vdd25 vdd12 0 cml2cmos
Xd5 c500 rstb fb vdd12 0 div5
Xr2c ref ckp ckn vbcs vdd25 vdd12 0 ref2cml
*---- loads
* the top's wire estimates (blocks/opphase.sp)
Cwref ref 0 10f
Cwfb fb 0 10f
Cwvint vint 0 10f
Cwvprop vprop 0 10f
Cwvcm vcm 0 10f
* the logic's reference and clock inputs: a standard-cell-sized inverter input and 10 fF of wire each (the loop
* bench's)
.subckt logic_in a vdd vss
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw a vss 10f
.ends logic_in
Xlref ref vddl 0 logic_in
Xlfb fb vddl 0 logic_in
* the bias block's ring and v2i sinks into their users' diode voltages (the pump bench's)
Vlr vdd25 ib_ring 1.0
Vlv vdd25 ib_v2i 1.0
* the rest of the top's load on vbcs: 204 unit areas as npn13G2v tails of the unit tail's density, collectors at
* vdd25 - 0.9 V (25 of Nx=8 and one of Nx=4)
.subckt vbcs_tail c b n=8
XQ c b e 0 npn13G2v Nx={n}
XR e 0 0 rppd w={n*1e-6} l=7.42u
.ends vbcs_tail
Vvlc vvlc 0 {vdd25-0.9}
Xvt1 vvlc vbcs vbcs_tail
Xvt2 vvlc vbcs vbcs_tail
Xvt3 vvlc vbcs vbcs_tail
Xvt4 vvlc vbcs vbcs_tail
Xvt5 vvlc vbcs vbcs_tail
Xvt6 vvlc vbcs vbcs_tail
Xvt7 vvlc vbcs vbcs_tail
Xvt8 vvlc vbcs vbcs_tail
Xvt9 vvlc vbcs vbcs_tail
Xvt10 vvlc vbcs vbcs_tail
Xvt11 vvlc vbcs vbcs_tail
Xvt12 vvlc vbcs vbcs_tail
Xvt13 vvlc vbcs vbcs_tail
Xvt14 vvlc vbcs vbcs_tail
Xvt15 vvlc vbcs vbcs_tail
Xvt16 vvlc vbcs vbcs_tail
Xvt17 vvlc vbcs vbcs_tail
Xvt18 vvlc vbcs vbcs_tail
Xvt19 vvlc vbcs vbcs_tail
Xvt20 vvlc vbcs vbcs_tail
Xvt21 vvlc vbcs vbcs_tail
Xvt22 vvlc vbcs vbcs_tail
Xvt23 vvlc vbcs vbcs_tail
Xvt24 vvlc vbcs vbcs_tail
Xvt25 vvlc vbcs vbcs_tail
Xvt26 vvlc vbcs vbcs_tail n=4
.ic v(vint)={vint0}
*---- measures
* rshunt: 1 TOhm from every node to ground, a simulator aid (the ring bench's): without it the operating point with
* vint held at 0.6296 V (pc 9, typical) failed in the HBTs' self-heating ("The temperature limiting function received
* NaN", then gmin and source stepping), where vint 0.6 V (pc 8) had converged; with it 0.45 to 0.70 V converged
* (typical, 2026-12-21, this deck's operating point alone). On vint it draws 0.63 pA, a hundredth of the ladder's
* leakage that the deck measures
.option method=trap reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set numdgt=12
save v(ref_in) v(ref) v(fb) v(up) v(dn) v(c500) i(vmi) i(vmp) i(vml) v(vcm) v(vint) v(vprop)
+ v(pc0) v(pc1) v(pc2) v(pc3)
let vhalf = vddc/2
set tabfile = loop_pump.txt
* guesses: div5's delay, the source's edge to ref_in's crossing (half the edge and the 50 Ohm into the pad),
* refbuf's rising delay; cycle 1's error takes out what they miss
let dly5g = 0.15e-9
let dsrcg = 0.105e-9
let drefg = 0.1e-9
let ncyc = 10
let offs = vector(10)
let offs[0] = 0
let offs[1] = 0
let offs[2] = 0
let offs[3] = 0
let offs[4] = 50
let offs[5] = -50
let offs[6] = 1000
let offs[7] = 2000
let offs[8] = -1000
let offs[9] = -2000
* ---- stop 1: the chain runs, div5 held, the reference off
stop when time > 9n
tran 10p 400n 0 10p
let tc = -1
meas tran tc when v(c500)=$&vhalf rise=last from=3n to=9n
if tc < 0
  echo "loop pump: c500 did not toggle before 9 ns"
  quit 1
end
let t4 = 2e-9
let nrel = ceil((10e-9 - tc)/t4 - 0.5)
let trel = tc + (nrel + 0.5)*t4
let tfb0 = tc + (nrel + 2)*t4 + dly5g
let td0 = tfb0 - dsrcg - drefg
let trelns = trel*1e9
let td0ns = td0*1e9
alter vtrel dc = $&trelns
alter vtd0 dc = $&td0ns
* ---- stop 2: cycle 1's error at the pins
let tstop2 = tfb0 + 17e-9
delete all
stop when time > $&tstop2
resume
let f1a = tfb0 + 7e-9
let f1b = tfb0 + 13e-9
let tf1 = -1
let tr1 = -1
meas tran tf1 when v(fb)=$&vhalf rise=1 from=$&f1a to=$&f1b
meas tran tr1 when v(ref)=$&vhalf rise=1 from=$&f1a to=$&f1b
if tf1 < 0
  echo "loop pump: fb or ref did not rise in cycle 1"
  quit 1
end
if tr1 < 0
  echo "loop pump: fb or ref did not rise in cycle 1"
  quit 1
end
let tfb0 = tf1 - 10e-9
let td0ns = td0ns + (tf1 - tr1)*1e9
alter vtd0 dc = $&td0ns
let tend = tfb0 + (ncyc - 1)*10e-9 + 7.5e-9
delete all
stop when time > $&tend
resume
* ---- each cycle's crossings and charges. The meters' currents ring from time point to time point (trap: +-2.8 uA
* every 10 ps in cp_int's between its pulses, typical), so a window's ends read off a point's current move its
* charge (meas integ between ends that fall between points read 0.26 fC where the points' own trapezoid gave 0.22);
* the running integrals (integ, the trapezoid over every time point) are smooth, and each window's charge is their
* difference at its ends, each mean the same over its span
let cqi = integ(i(vmi))
let cqp = integ(i(vmp))
let cql = integ(i(vml))
let cvc = integ(v(vcm))
let cvi = integ(v(vint))
let cvp = integ(v(vprop))
echo "cycle e_nom_ps tk_ns t_refin_ps t_ref_ps t_fb_ps t_up_rise_ps t_up_fall_ps t_dn_rise_ps t_dn_fall_ps q_int_fc q_prop_fc i_ladder_na vcm_v vint_v vprop_v" > $tabfile
let k = 0
while k < ncyc
  let tk = tfb0 + k*10e-9
  let wa = tk - 3e-9
  let wb = tk + 3e-9
  let wc = tk + 5e-9
  let wd = tk + 7e-9
  let xs = vector(7)
  let q1 = 0
  let q2 = 0
  let il = 0
  let vc = 0
  let vi = 0
  let vp = 0
  let j = 0
  while j < 7
    let xj = -1
    if j eq 0
      meas tran xj when v(ref_in)=$&vhalf rise=1 from=$&wa to=$&wb > /dev/null
    end
    if j eq 1
      meas tran xj when v(ref)=$&vhalf rise=1 from=$&wa to=$&wb > /dev/null
    end
    if j eq 2
      meas tran xj when v(fb)=$&vhalf rise=1 from=$&wa to=$&wb > /dev/null
    end
    if j eq 3
      meas tran xj when v(up)=$&vhalf rise=1 from=$&wa to=$&wc > /dev/null
    end
    if j eq 4
      meas tran xj when v(up)=$&vhalf fall=1 from=$&wa to=$&wc > /dev/null
    end
    if j eq 5
      meas tran xj when v(dn)=$&vhalf rise=1 from=$&wa to=$&wc > /dev/null
    end
    if j eq 6
      meas tran xj when v(dn)=$&vhalf fall=1 from=$&wa to=$&wc > /dev/null
    end
    let xs[j] = xj
    let j = j + 1
  end
* the charges and means from the running integrals, read at the window's ends
  let j = 0
  let ends = vector(6)
  let bad = 0
  while j < 6
    let ya = 1e30
    let yd = 1e30
    if j eq 0
      meas tran ya find cqi at=$&wa > /dev/null
      meas tran yd find cqi at=$&wd > /dev/null
    end
    if j eq 1
      meas tran ya find cqp at=$&wa > /dev/null
      meas tran yd find cqp at=$&wd > /dev/null
    end
    if j eq 2
      meas tran ya find cql at=$&wa > /dev/null
      meas tran yd find cql at=$&wd > /dev/null
    end
    if j eq 3
      meas tran ya find cvc at=$&wa > /dev/null
      meas tran yd find cvc at=$&wd > /dev/null
    end
    if j eq 4
      meas tran ya find cvi at=$&wa > /dev/null
      meas tran yd find cvi at=$&wd > /dev/null
    end
    if j eq 5
      meas tran ya find cvp at=$&wa > /dev/null
      meas tran yd find cvp at=$&wd > /dev/null
    end
    if ya > 1e29
      let bad = 1
    end
    if yd > 1e29
      let bad = 1
    end
    let ends[j] = yd - ya
    let j = j + 1
  end
  let q1 = ends[0]
  let q2 = ends[1]
  let il = ends[2]/(wd - wa)
  let vc = ends[3]/(wd - wa)
  let vi = ends[4]/(wd - wa)
  let vp = ends[5]/(wd - wa)
  let en = offs[k]
  let tkn = tk*1e9
* each crossing in ps from fb's nominal edge (six digits: 0.001 ps); one not found is written as fail
  set row = "$&k $&en $&tkn"
  let j = 0
  while j < 7
    if xs[j] < 0
      set row = "$row fail"
    else
      let xp = (xs[j] - tk)*1e12
      set row = "$row $&xp"
    end
    let j = j + 1
  end
  let q1f = q1*1e15
  let q2f = q2*1e15
  let iln = il*1e9
  if bad eq 1
    echo "$row fail fail fail fail fail fail" >> $tabfile
  else
    echo "$row $&q1f $&q2f $&iln $&vc $&vi $&vp" >> $tabfile
  end
  let k = k + 1
end
let tendrun = time[length(time)-1]
let pump_end_ns = tendrun*1e9
let pump_cycles = ncyc
* the code the pumps ran at, read from its pins
let nl = length(time) - 1
let pump_pc = 0
if v(pc0)[nl] > vhalf
  let pump_pc = pump_pc + 1
end
if v(pc1)[nl] > vhalf
  let pump_pc = pump_pc + 2
end
if v(pc2)[nl] > vhalf
  let pump_pc = pump_pc + 4
end
if v(pc3)[nl] > vhalf
  let pump_pc = pump_pc + 8
end
print pump_end_ns pump_cycles pump_pc
rusage trantime tranpoints
.endc
.end
