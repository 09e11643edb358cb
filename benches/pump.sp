* pump: cp_int and cp_prop with the loop filter and the bias block, driven by the pfd
* Figures: each pump's up and dn currents (the loop model's parameters), cp_prop's current at the codes the
* bandwidth trim uses, up/dn mismatch over vint's range, both pumps' hold (cp_int's leakage, and vprop held while
* up stays on), the static phase offset, the pumps' power; and, from benches/pump_post.py on this deck's output,
* the two rows' figures: trim_err_pct (pump_trim) and mismatch_pct (pump_match).
*
* Method. ref and fb stand for refbuf's and div5's outputs: 100 MHz sources behind 50 Ohm with 60 ps edges
* (logic-level edges, as those blocks give them) into the real pfd, whose outputs (with 10 fF of wire each)
* drive both pumps. cp_int's output goes through a 0 V meter (Vmi) into lf's vint (69.6 pF, preset to vint0
* by .ic and then free); cp_prop's through another (Vmp) into lf's vprop.
* Pulse runs (charge per pulse over a known width, into lf). Ten reference cycles: in cycle 0 ref and fb rise
* together (any power-up state of the pfd ends there), then cycle k has fb delayed by dk from ref: 0 and 0
* (settling), +0.1 and -0.1 ns, +1, +2, -1 and -2 ns. The charge of a cycle is the meter current integrated
* from 2.5 ns before to 7.5 ns after that cycle's ref edge. The up current is the charge difference between
* fb late by 2 ns and by 1 ns, over 1 ns (the common reset pulse and any injection cancel); the dn current
* likewise with fb early; the mismatch is their difference over their mean. vint moves by less than 1 mV.
* Runs A (vint0 = 0.6 V, pc = 8), B (0.3 V, pc = 0), C (0.9 V, pc = 15), 200 ns each, then pc = 1, 2, 4, 0 and
* 15 at 0.6 V, 61 ns each: every cp_prop code of the trim row at vint 0.6 V. The short runs need no offset
* cycles, so their fb is +1, +2, -1 and -2 ns in cycles 2 to 5 (d2 to d5), right after the two settling cycles;
* in A the same four pulses follow the offset cycles' 0.1 ns pulses, whose few mV on vprop have decayed through
* rp*cp (18.5 ns) to well under a mV by then.
* Time step: at most 20 ps. At 50 ps the up/dn mismatch read by the pulse pairs moved by up to 1.6 points with
* the solver's time points alone (cp_prop at pc = 0: -0.18% in this deck, -1.70% in its revision of dfa7aad,
* whose held runs' sources add breakpoints; -1.84% at 20 ps, -1.79% at 50 ps with trtol=1, -1.82% at 30 ps,
* -1.67% at 10 ps; pc = 1 alike), while the means moved by 0.3% at most; 20 ps costs 1.6 times 50 ps' CPU time
* (typical, 2026-12-21, runs of this deck's 90 ns pc = 1, 0, 15 runs at each step, schematic;
* docs/failures/pump-bench-time-step.md).
* cp_prop's figures are its currents into lf as the loop drives it: vprop starts near vcm and moves
* about 30 mV during a 1 ns pulse on lf's cp at pc = 8 (more at larger codes), which lowers the current from
* its value into a node held at vcm: the pump's capacitance on ps, ns and its output follows vprop, and that
* charge does not reach lf, about 3% of the current at every code with the cascoded cell of c37527c (cp_prop's
* header); the cell of 6ba2484, with no cascodes, also lost current to its units' output conductance, the more
* the larger the code (the trim row's figures below).
* Figures: ii_0p6_up_ua, ii_0p6_dn_ua (and 0p3, 0p9), their means iint_0p6_ua (0p3, 0p9; iint_ua is A's),
* mismatch_0p6_pct (0p3, 0p9); ip_pcN_up_ua, ip_pcN_dn_ua and their mean ip_pcN_ua for pc = 0, 1, 2, 4, 8,
* 15 at vint 0.6 V (each bit alone, the nominal 8 and the largest 15); iprop8_ua, iprop0_ua, iprop15_ua (the
* same means); ip_pc0_vint0p3_up_ua, _dn_ua and ip_pc15_vint0p9_up_ua, _dn_ua: cp_prop in runs B and C.
* The static phase offset is the fb delay at which cp_int's net charge per cycle is zero: cycle 2's
* charge over the slope from cycles 3 and 4 (positive: fb lags ref); prop_offset the same for cp_prop.
* Hold in A, B, C: hold goes high at 90 ns; the last fb edge is in cycle 8, so from cycle 9 on up stays high (a
* reference without feedback), the case in which an unheld proportional pump runs vprop to its rail. ii_hold_na:
* cp_int's mean current into vint over 150 to 200 ns (after 57 ns of hold, and 68 ns after the last pumped
* pulse, whose settling tail of a few tenths of a nA has gone by then), the largest in size (signed) of the
* three runs; hold_leak_mv_us: that current on lf's C_int (69.6 pF, the design value). leak_0p6, leak_0p3,
* leak_0p9: vint's slope from 110 to 200 ns in each run, in mV/us; they are at the solver's resolution (about
* 0.1 uV over the 90 ns, 0.001 mV/us) and include the tail. hold_vprop_mv: the largest |vprop - vcm| over 180 to
* 200 ns, after 88 ns of up held high (the last pumped pulse has decayed through rp*cp, 18.5 ns, by then; an
* unheld pump's 48 uA into rp, 12.2 kOhm, would give about 590 mV).
* Rows (benches/pump_post.py, from the pulse runs' currents above): trim_err_pct, the largest in size of cp_prop's
* bit errors 100 ((I(pc) - I(0)) / (I(15) - I(0)) / (pc / 15) - 1) for pc = 1, 2, 4, 8, I the mean of up and
* dn at vint 0.6 V, printed as its size (trim_err_signed_pct and trim_err_pcN_pct signed); mismatch_pct, the
* largest in size of 200 (up - dn) / (up + dn) over cp_int at vint 0.3, 0.6, 0.9 V and cp_prop at pc 0, 8, 15,
* printed as its size (mismatch_signed_pct, mismatch_int_V_pct and mismatch_prop_pcN_pct signed).
* Their figures (this deck at 6ba2484, `signoff sim signoff/opphase.toml pump --corner X`, 2026-12-21, schematic),
* typical / slow / fast: trim_err_pct 8.59 / 7.35 / 11.86 (each pc = 1's, positive: the small bits read above
* their binary share, as the pulse currents fall further below 4 uA x (4 + pc) at the larger codes: at typical
* I(0) = 15.57 and I(15) = 67.99 uA against 16 and 76), over the row's 5; mismatch_pct 1.74 / 3.49 / 1.44
* (cp_prop at pc = 15, -1.74; cp_prop at pc = 0, -3.49, over the row's 3; cp_int at vint 0.3 V, -1.44).
* With cp_prop's cascoded cell (the same deck with the cell of c37527c, the same command, 2026-12-21, schematic):
* trim_err_pct 0.55 / 0.61 / 0.94 (pc = 1, 2, 1, each positive; at typical I(0) = 15.28 and I(15) = 72.64 uA);
* mismatch_pct 1.29 / 0.87 / 2.19 (cp_int at vint 0.6 V, -1.29; cp_int at 0.3 V, -0.87; cp_prop at pc = 0, +2.19).
* With vprop and vcm held at vdd/2 through 1 Ohm and the same pulses (a copy of the typical run's run.sp with the
* short runs and pc = 8 alone, ngspice, 2026-12-21, schematic), trim_err_pct read 2.93 (pc = 1; I(0) = 16.60,
* I(15) = 75.80 uA): about two thirds of the typical figure comes with vprop's own excursion on lf's cp during
* the 1 and 2 ns pulses, which grows with the code's current (about 90 mV after 2 ns at pc = 15, 20 mV at pc = 0),
* on sources and sinks without cascodes (the failure note "cp_prop: the trim compressed at the larger codes").
* The bench's earlier revision also ran cp_prop into a vprop held at vcm +- 0.2 V (DC up/dn mismatch over vprop's
* range, and the held vprop's current under hold): no row and nothing in the model read them, and they were a
* fifth of the bench's time, which every sign-off corner and the fault's three reruns pay; cp_prop's header keeps
* the earlier cell's mismatch figures of 2026-12-19 and the cascoded cell's in a static test of the cell alone.
* Steering timing (run A, cycle 6's up pulse and cycle 8's dn pulse, vdd/2 crossings): prop_steer_skew_ps,
* the largest time between a cp_prop steering switch's gate and its dummy's gate on either edge; prop_drive_ps,
* the largest delay from the pfd's up or dn to one of those gates.
* Power: each pump's vdd12 through its own 0 V meter, the mean over 20 to 90 ns of run A (pc = 8, the pfd
* pulsing each cycle): p_cpi_uw, p_cpp_uw. The bias block's sinks (10 uA each) come out of the pumps' diodes
* and are counted there.
* Next stages: v2i_int and v2i_prop take vint and vprop on MOS gates (no DC load); not instantiated.
* Time (three 200 ns and five 61 ns runs at 20 ps steps): 436 s of CPU at typical, 459 s at slow, 398 s at fast
* (`signoff sim signoff/opphase.toml pump --corner X`, 2026-12-21, 8 cores carrying about ten runs); the revision
* of dfa7aad (three 200 ns, three 90 ns and three 82 ns runs at 50 ps) took 297 s at typical the same day. With
* the cascoded cell of c37527c: 607 s at typical, 613 s at slow, 502 s at fast (user time of the same command,
* 2026-12-21, the machine as loaded).
*------------------------------------------------------------ models
* supplied by signoff: the kit's models at the corner, and the cells
*------------------------------------------------------------ parameters
.param te=60p vint0=0.6 thold=90n pc0v=0 pc1v=0 pc2v=0 pc3v=1
.param d1=0 d2=0 d3=0.1n d4=-0.1n d5=1n d6=2n d7=-1n d8=-2n
*------------------------------------------------------------ stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
Ven en 0 {vdd}
Vfor force 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
Vhold hold 0 pulse(0 {vdd} {thold} 100p 100p 1u 2u)
Vpc0 pc0 0 {pc0v*vdd}
Vpc1 pc1 0 {pc1v*vdd}
Vpc2 pc2 0 {pc2v*vdd}
Vpc3 pc3 0 {pc3v*vdd}
* reference: 100 MHz, rising at 2.5 ns + k*10 ns
Vref refp 0 pulse(0 {vdd} 2.5n {te} {te} {5n-te} 10n)
Rref refp ref 50
* feedback: cycle 0 in phase, cycle k delayed by dk
Vfb fbs 0 pwl(0 0
+ {2.5n} 0 {2.5n+te} {vdd} {2.5n+5n} {vdd} {2.5n+5n+te} 0
+ {12.5n+d1} 0 {12.5n+d1+te} {vdd} {12.5n+d1+5n} {vdd} {12.5n+d1+5n+te} 0
+ {22.5n+d2} 0 {22.5n+d2+te} {vdd} {22.5n+d2+5n} {vdd} {22.5n+d2+5n+te} 0
+ {32.5n+d3} 0 {32.5n+d3+te} {vdd} {32.5n+d3+5n} {vdd} {32.5n+d3+5n+te} 0
+ {42.5n+d4} 0 {42.5n+d4+te} {vdd} {42.5n+d4+5n} {vdd} {42.5n+d4+5n+te} 0
+ {52.5n+d5} 0 {52.5n+d5+te} {vdd} {52.5n+d5+5n} {vdd} {52.5n+d5+5n+te} 0
+ {62.5n+d6} 0 {62.5n+d6+te} {vdd} {62.5n+d6+5n} {vdd} {62.5n+d6+5n+te} 0
+ {72.5n+d7} 0 {72.5n+d7+te} {vdd} {72.5n+d7+5n} {vdd} {72.5n+d7+5n+te} 0
+ {82.5n+d8} 0 {82.5n+d8+te} {vdd} {82.5n+d8+5n} {vdd} {82.5n+d8+5n+te} 0
+ )
Rfb fbs fb 50
*------------------------------------------------------------ DUT
Xpfd ref fb up upb dn dnb vdd12 0 pfd
Xbias en force tap0 tap1 tap2 tap3 vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 0 bias
Xcpi up upb dn dnb hold vint_cp ib_int vdd12i 0 cp_int
Xcpp up upb dn dnb hold pc0 pc1 pc2 pc3 vprop_cp vcm ib_prop vdd12p 0 cp_prop
Vmi vint_cp vint 0
Vmp vprop_cp vprop 0
Vsi vdd12 vdd12i 0
Vsp vdd12 vdd12p 0
Xlf vint vprop vcm 0 lf
*------------------------------------------------------------ loads
* the pfd's outputs run about 100 um to the two pumps
Cwup up 0 10f
Cwupb upb 0 10f
Cwdn dn 0 10f
Cwdnb dnb 0 10f
* the bias block's other outputs: ring and v2i sinks into diode-like loads, vbcs on one unit tail
Vlr vdd25 ib_ring 1.0
Vlv vdd25 ib_v2i 1.0
XQt ct vbcs et 0 npn13G2v Nx=1
XREt et 0 0 rppd w=1u l=7.42u
Vct vdd25 ct 0.5
.ic v(vint)={vint0}
*------------------------------------------------------------ measures
.option method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
* ---- pulse runs: A (vint0 0.6 V, pc 8), B (0.3 V, pc 0), C (0.9 V, pc 15), 200 ns with the hold;
*      then pc 1, 2, 4, 0 and 15 at 0.6 V, 61 ns (cycles 0 to 5, fb +1, +2, -1 and -2 ns in cycles 2 to 5)
set hl = 0
set vh = 0
foreach run 1 2 3 4 5 6 7 8
  if $run = 1
    set code = 8
  end
  if $run = 2
    set code = 0
    alterparam vint0=0.3
  end
  if $run = 3
    set code = 15
    alterparam vint0=0.9
  end
  if $run = 4
    set code = 1
    alterparam vint0=0.6
    alterparam d2=1n
    alterparam d3=2n
    alterparam d4=-1n
    alterparam d5=-2n
    alterparam d6=0
    alterparam d7=0
    alterparam d8=0
  end
  if $run = 5
    set code = 2
  end
  if $run = 6
    set code = 4
  end
  if $run = 7
    set code = 0
  end
  if $run = 8
    set code = 15
  end
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8)
  set s0 = "$&b0"
  set s1 = "$&b1"
  set s2 = "$&b2"
  set s3 = "$&b3"
  alterparam pc0v=$s0
  alterparam pc1v=$s1
  alterparam pc2v=$s2
  alterparam pc3v=$s3
  reset
  if $run lt 4
    tran 1p 200n 0 20p
    let vstart = v(vint)[0]
    meas tran qi2 integ i(vmi) from=20n to=30n
    meas tran qi3 integ i(vmi) from=30n to=40n
    meas tran qi4 integ i(vmi) from=40n to=50n
    meas tran qi5 integ i(vmi) from=50n to=60n
    meas tran qi6 integ i(vmi) from=60n to=70n
    meas tran qi7 integ i(vmi) from=70n to=80n
    meas tran qi8x integ i(vmi) from=80n to=90n
    meas tran qp2 integ i(vmp) from=20n to=30n
    meas tran qp3 integ i(vmp) from=30n to=40n
    meas tran qp4 integ i(vmp) from=40n to=50n
    meas tran qp5 integ i(vmp) from=50n to=60n
    meas tran qp6 integ i(vmp) from=60n to=70n
    meas tran qp7 integ i(vmp) from=70n to=80n
    meas tran qp8x integ i(vmp) from=80n to=90n
    let iup = (qi6-qi5)/1n
    let idn = (qi7-qi8x)/1n
    let slope = (qi3-qi4)/0.2n
    let pslope = (qp3-qp4)/0.2n
    let pup = (qp6-qp5)/1n
    let pdn = (qp7-qp8x)/1n
  else
    tran 1p 61n 0 20p
    meas tran qp2 integ i(vmp) from=20n to=30n
    meas tran qp3 integ i(vmp) from=30n to=40n
    meas tran qp4 integ i(vmp) from=40n to=50n
    meas tran qp5 integ i(vmp) from=50n to=60n
    let pup = (qp3-qp2)/1n
    let pdn = (qp4-qp5)/1n
  end
  if $run = 2
    let ip_pc0_vint0p3_up_ua = pup*1e6
    let ip_pc0_vint0p3_dn_ua = pdn*1e6
    print ip_pc0_vint0p3_up_ua ip_pc0_vint0p3_dn_ua
  end
  if $run = 3
    let ip_pc15_vint0p9_up_ua = pup*1e6
    let ip_pc15_vint0p9_dn_ua = pdn*1e6
    print ip_pc15_vint0p9_up_ua ip_pc15_vint0p9_dn_ua
  end
  if $run ne 2
    if $run ne 3
      let ip_pc{$code}_up_ua = pup*1e6
      let ip_pc{$code}_dn_ua = pdn*1e6
      let ip_pc{$code}_ua = (pup+pdn)/2*1e6
      print ip_pc{$code}_up_ua ip_pc{$code}_dn_ua ip_pc{$code}_ua
    end
  end
  if $run lt 4
    meas tran vh1 find v(vint) at=110n
    meas tran vh2 find v(vint) at=200n
    meas tran ihl avg i(vmi) from=150n to=200n
    let dvp = abs(v(vprop) - v(vcm))
    meas tran dvpm max dvp from=180n to=200n
    let leak = (vh2-vh1)/90n*1e-3
    if abs(ihl*1e9) > abs($hl)
      let hn = ihl*1e9
      set hl = "$&hn"
    end
    if dvpm > $vh
      set vh = "$&dvpm"
    end
  end
  if $run = 1
    let vstart_a = vstart
    let ii_0p6_up_ua = iup*1e6
    let ii_0p6_dn_ua = idn*1e6
    let iint_0p6_ua = (iup+idn)/2*1e6
    let mismatch_0p6_pct = (iup-idn)/(iup+idn)*200
    let offset_0p6_ps = -qi2/slope*1e12
    let prop_offset_0p6_ps = -qp2/pslope*1e12
    let iprop8_ua = (pup+pdn)/2*1e6
    let leak_0p6 = leak
    print vstart_a ii_0p6_up_ua ii_0p6_dn_ua iint_0p6_ua mismatch_0p6_pct offset_0p6_ps iprop8_ua
    print prop_offset_0p6_ps leak_0p6
    meas tran pcpi avg i(vsi) from=20n to=90n
    meas tran pcpp avg i(vsp) from=20n to=90n
    let p_cpi_uw = pcpi*v(vdd12)[0]*1e6
    let p_cpp_uw = pcpp*v(vdd12)[0]*1e6
    print p_cpi_uw p_cpp_uw
    let v50 = 0.5*v(vdd12)[0]
    meas tran tg1 when v(up)=v50 rise=1 td=62n
    meas tran tg2 when v(xcpp.gpi)=v50 fall=1 td=62n
    meas tran tg3 when v(xcpp.gpdum)=v50 rise=1 td=62n
    meas tran tg4 when v(up)=v50 fall=1 td=62n
    meas tran tg5 when v(xcpp.gpi)=v50 rise=1 td=62n
    meas tran tg6 when v(xcpp.gpdum)=v50 fall=1 td=62n
    meas tran tg7 when v(dn)=v50 rise=1 td=80n
    meas tran tg8 when v(xcpp.gni)=v50 rise=1 td=80n
    meas tran tg9 when v(xcpp.gndum)=v50 fall=1 td=80n
    meas tran tg10 when v(dn)=v50 fall=1 td=80n
    meas tran tg11 when v(xcpp.gni)=v50 fall=1 td=80n
    meas tran tg12 when v(xcpp.gndum)=v50 rise=1 td=80n
    let sk = vector(4)
    let sk[0] = abs(tg2-tg3)
    let sk[1] = abs(tg5-tg6)
    let sk[2] = abs(tg8-tg9)
    let sk[3] = abs(tg11-tg12)
    let prop_steer_skew_ps = vecmax(sk)*1e12
    let dl = vector(8)
    let dl[0] = tg2-tg1
    let dl[1] = tg3-tg1
    let dl[2] = tg5-tg4
    let dl[3] = tg6-tg4
    let dl[4] = tg8-tg7
    let dl[5] = tg9-tg7
    let dl[6] = tg11-tg10
    let dl[7] = tg12-tg10
    let prop_drive_ps = vecmax(dl)*1e12
    print prop_steer_skew_ps prop_drive_ps
    set sv_off = "$&offset_0p6_ps"
    set sv_iint = "$&iint_0p6_ua"
  end
  if $run = 2
    let vstart_b = vstart
    let ii_0p3_up_ua = iup*1e6
    let ii_0p3_dn_ua = idn*1e6
    let iint_0p3_ua = (iup+idn)/2*1e6
    let mismatch_0p3_pct = (iup-idn)/(iup+idn)*200
    let offset_0p3_ps = -qi2/slope*1e12
    let prop_offset_0p3_ps = -qp2/pslope*1e12
    let leak_0p3 = leak
    print vstart_b ii_0p3_up_ua ii_0p3_dn_ua iint_0p3_ua mismatch_0p3_pct offset_0p3_ps
    print prop_offset_0p3_ps leak_0p3
  end
  if $run = 3
    let vstart_c = vstart
    let ii_0p9_up_ua = iup*1e6
    let ii_0p9_dn_ua = idn*1e6
    let iint_0p9_ua = (iup+idn)/2*1e6
    let mismatch_0p9_pct = (iup-idn)/(iup+idn)*200
    let offset_0p9_ps = -qi2/slope*1e12
    let prop_offset_0p9_ps = -qp2/pslope*1e12
    let leak_0p9 = leak
    print vstart_c ii_0p9_up_ua ii_0p9_dn_ua iint_0p9_ua mismatch_0p9_pct offset_0p9_ps
    print prop_offset_0p9_ps leak_0p9
  end
  if $run = 7
    let iprop0_ua = (pup+pdn)/2*1e6
    print iprop0_ua
  end
  if $run = 8
    let iprop15_ua = (pup+pdn)/2*1e6
    print iprop15_ua
  end
end
let ii_hold_na = $hl
let hold_leak_mv_us = $hl*1e-9/69.6p*1e-3
let hold_vprop_mv = $vh*1e3
let offset_ps = $sv_off
let iint_ua = $sv_iint
print iint_ua offset_ps ii_hold_na hold_leak_mv_us hold_vprop_mv
.endc
.end
