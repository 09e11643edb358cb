* bias: reference currents, swing reference, vcm and the ladder's taps, each output loaded as its user loads it
*------------------------------------------------------------ models
* supplied by signoff: the kit's models at the corner, and the cells
*------------------------------------------------------------ parameters
.param cint=40p
*------------------------------------------------------------ stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
Ven  en 0 {vdd}
Vtap0 tap0 0 {vdd}
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
Vfor force 0 {vdd}
*------------------------------------------------------------ DUT
Xb en force tap0 tap1 tap2 tap3 vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 0 bias
*------------------------------------------------------------ loads
* each sink is measured into a zero-volt source at its user's diode voltage:
* ring replica and v2i tail mirrors are sg13_hv_pmos diodes (about vdd25-1.0), pump mirrors lv pmos diodes (about vdd-0.5)
Vmr  vdd25r ib_ring 0
Vr   vdd25r 0 {vdd25-1.0}
Vmv  vdd25v ib_v2i 0
Vv   vdd25v 0 {vdd25-1.0}
Vmi  vdd12i ib_int 0
Vi   vdd12i 0 {vdd-0.5}
Vmp  vdd12p ib_prop 0
Vp   vdd12p 0 {vdd-0.5}
* one unit tail on vbcs, as every CML block has
XQt  ct vbcs et 0 npn13G2 Nx=1
XREt et 0 0 rppd w=1u l=7.42u
Vct  vdd25c ct 0
Vc   vdd25c 0 {vdd25-0.5}
* the integral capacitor on vint
XCi  vint 0 cap_cmim w=163u l=163u
*------------------------------------------------------------ measures
.control
op
let itail_ua = i(vct)*1e6
let iring_ua = i(vmr)*1e6
let iv2i_ua = i(vmv)*1e6
let iint_ua = i(vmi)*1e6
let iprop_ua = i(vmp)*1e6
let swing_mv = (v(vdd25)-v(vrefsw))*1e3
let vcm_v = v(vcm)
let tap1_v = v(vint)
print itail_ua iring_ua iv2i_ua iint_ua iprop_ua swing_mv vcm_v tap1_v
alter vtap0 dc = 0
op
let tap0_v = v(vint)
print tap0_v
alter ven dc = 0
op
let itail_off_ua = i(vct)*1e6
print itail_off_ua
.endc
.end
