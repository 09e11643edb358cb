* pump: cp_int and cp_prop with the loop filter and the bias block, driven by the pfd
* Figures: pump currents as charge per pulse, up/dn mismatch over vint's range, hold leakage and the
* static phase offset at vint = 0.6 V.
*
* Method. ref and fb come from 100 MHz sources behind 50 Ohm (60 ps edges) into the real pfd, whose
* outputs (with 10 fF of wire each) drive both pumps. cp_int's output goes through a 0 V meter into
* lf's vint (40 pF, preset to vint0 by .ic and then free); cp_prop's through another into lf's vprop.
* Each run has ten reference cycles: in cycle 0 ref and fb rise together (any power-up state of the
* pfd ends there), then cycle k has fb delayed by dk from ref: 0 and 0 (settling), +0.1 and -0.1 ns,
* +1, +2, -1 and -2 ns. The charge of a cycle is the meter current integrated from 2.5 ns before to
* 7.5 ns after that cycle's ref edge. The up current is the charge difference between fb late by 2 ns
* and by 1 ns, over 1 ns (the common reset pulse and any injection cancel); the dn current likewise
* with fb early; I_int is their mean and the mismatch their difference over the mean. vint moves by
* less than 1 mV in a run.
* The static phase offset is the fb delay at which cp_int's net charge per cycle is zero: cycle 2's
* charge over the slope from cycles 3 and 4 (positive: fb lags ref); prop_offset the same for cp_prop.
* Runs: A at vint0 = 0.6 V and pc = 8, B at 0.3 V and pc = 0, C at 0.9 V and pc = 15 (I_prop does not
* depend on vint: vprop sits at vcm).
* Hold leakage: in each run hold goes high at 90 ns; the last fb edge is in cycle 8, so from cycle 9 on
* up stays high (a reference without feedback); the figure is vint's slope from 110 to 200 ns, in mV/us,
* the largest in size of the three runs (hold_leak_mv_us, signed).
* Next stages: v2i_int and v2i_prop take vint and vprop on MOS gates (no DC load); not instantiated.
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
Vref refs 0 pulse(0 {vdd} 2.5n {te} {te} {5n-te} 10n)
Rref refs ref 50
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
Xcpi up upb dn dnb hold vint_cp ib_int vdd12 0 cp_int
Xcpp up upb dn dnb pc0 pc1 pc2 pc3 vprop_cp vcm ib_prop vdd12 0 cp_prop
Vmi vint_cp vint 0
Vmp vprop_cp vprop 0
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
XQt ct vbcs et 0 npn13G2 Nx=1
XREt et 0 0 rppd w=1u l=7.42u
Vct vdd25 ct 0.5
.ic v(vint)={vint0}
*------------------------------------------------------------ measures
.option method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
* ---- run A: vint0 = 0.6 V, pc = 8
tran 1p 200n 0 50p
let vstart_a = v(vint)[0]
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
meas tran vh1 find v(vint) at=110n
meas tran vh2 find v(vint) at=200n
let iup = (qi6-qi5)/1n
let idn = (qi7-qi8x)/1n
let iint_0p6_ua = (iup+idn)/2*1e6
let mismatch_0p6_pct = (iup-idn)/(iup+idn)*200
let slope = (qi3-qi4)/0.2n
let offset_0p6_ps = -qi2/slope*1e12
let pslope = (qp3-qp4)/0.2n
let prop_offset_0p6_ps = -qp2/pslope*1e12
let pup = (qp6-qp5)/1n
let pdn = (qp7-qp8x)/1n
let iprop8_ua = (pup+pdn)/2*1e6
let leak_0p6 = (vh2-vh1)/90n*1e-3
print vstart_a iint_0p6_ua mismatch_0p6_pct offset_0p6_ps iprop8_ua prop_offset_0p6_ps leak_0p6
set sv_l6 = "$&leak_0p6"
set sv_off = "$&offset_0p6_ps"
set sv_iint = "$&iint_0p6_ua"
alterparam vint0=0.3
alterparam pc3v=0
reset
* ---- run B: vint0 = 0.3 V, pc = 0
tran 1p 200n 0 50p
let vstart_b = v(vint)[0]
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
meas tran vh1 find v(vint) at=110n
meas tran vh2 find v(vint) at=200n
let iup = (qi6-qi5)/1n
let idn = (qi7-qi8x)/1n
let iint_0p3_ua = (iup+idn)/2*1e6
let mismatch_0p3_pct = (iup-idn)/(iup+idn)*200
let slope = (qi3-qi4)/0.2n
let offset_0p3_ps = -qi2/slope*1e12
let pslope = (qp3-qp4)/0.2n
let prop_offset_0p3_ps = -qp2/pslope*1e12
let pup = (qp6-qp5)/1n
let pdn = (qp7-qp8x)/1n
let iprop0_ua = (pup+pdn)/2*1e6
let leak_0p3 = (vh2-vh1)/90n*1e-3
print vstart_b iint_0p3_ua mismatch_0p3_pct offset_0p3_ps iprop0_ua prop_offset_0p3_ps leak_0p3
set sv_l3 = "$&leak_0p3"
alterparam vint0=0.9
alterparam pc0v=1
alterparam pc1v=1
alterparam pc2v=1
alterparam pc3v=1
reset
* ---- run C: vint0 = 0.9 V, pc = 15
tran 1p 200n 0 50p
let vstart_c = v(vint)[0]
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
meas tran vh1 find v(vint) at=110n
meas tran vh2 find v(vint) at=200n
let iup = (qi6-qi5)/1n
let idn = (qi7-qi8x)/1n
let iint_0p9_ua = (iup+idn)/2*1e6
let mismatch_0p9_pct = (iup-idn)/(iup+idn)*200
let slope = (qi3-qi4)/0.2n
let offset_0p9_ps = -qi2/slope*1e12
let pslope = (qp3-qp4)/0.2n
let prop_offset_0p9_ps = -qp2/pslope*1e12
let pup = (qp6-qp5)/1n
let pdn = (qp7-qp8x)/1n
let iprop15_ua = (pup+pdn)/2*1e6
let leak_0p9 = (vh2-vh1)/90n*1e-3
print vstart_c iint_0p9_ua mismatch_0p9_pct offset_0p9_ps iprop15_ua prop_offset_0p9_ps leak_0p9
let leak_0p6 = $sv_l6
let leak_0p3 = $sv_l3
let hold_leak_mv_us = leak_0p6
if abs(leak_0p3) > abs(hold_leak_mv_us)
  let hold_leak_mv_us = leak_0p3
end
if abs(leak_0p9) > abs(hold_leak_mv_us)
  let hold_leak_mv_us = leak_0p9
end
let offset_ps = $sv_off
let iint_ua = $sv_iint
print iint_ua offset_ps hold_leak_mv_us
.endc
.end
