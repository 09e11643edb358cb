* loop_op: the pumps' replica amplifiers' outputs at the corner, for the .ic of the loop bench's pieces (sim/loop_run.py)
*
* The bias block, both pumps idle (up and dn low, hold low, pc at 8) and the loop filter, with vint held at the
* loop run's preset {VINT0} (written in by the command) and vprop on vcm through rp, as they are before a piece's
* divider starts. The operating point's vbn of each pump (cp_prop's and cp_int's sinks' gate, set by its
* replica amplifier A2, whose 1 uA tails and 2 pF would take about a microsecond to slew there from a supply
* ramp) becomes each piece's .ic. Time: a second or two.
*---- models
* supplied by the command (the corner's header and the cells)
*---- parameters
.param vint0={VINT0}
*---- stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
Ven en 0 {vdd}
Vfor force 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
Vhold hold 0 0
Vpc0 pc0 0 0
Vpc1 pc1 0 0
Vpc2 pc2 0 0
Vpc3 pc3 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vvint vint 0 {vint0}
*---- DUT
Xb en force tap0 tap1 tap2 tap3 vint vcm vbcs vrefsw vdd25 vdd25 ib_int ib_prop vdd25 vdd12 0 bias
Xcpi up upb dn dnb hold vint ib_int vdd12 0 cp_int
Xcpp up upb dn dnb hold pc0 pc1 pc2 pc3 vprop vcm ib_prop vdd12 0 cp_prop
Xlf vint vprop vcm 0 lf
*---- loads
* none beyond the filter (the V-to-Is' inputs are gates); ib_ring and ib_v2i sink from vdd25 here
*---- measures
.control
set num_threads=1
op
let vbnp_v = v(xcpp.vbn)
let vbni_v = v(xcpi.vbn)
let vprop_v = v(vprop)
let vcm_v = v(vcm)
print vbnp_v vbni_v vprop_v vcm_v
.endc
.end
