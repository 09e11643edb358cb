* pump_noise: the current noise that each charge pump puts into its node while its pulses overlap, and its DC
* currents, for the jitter estimate
*
* Circuit: cp_int and cp_prop as the loop has them, biased by the real bias block (ib_int, ib_prop, vcm; the
* bias block's other outputs at their users' diode voltages as in the pump bench, and vbcs carrying the top's
* load, benches/vbcs_load.inc), each output through a 0 V meter (Vmi, Vmp) into the loop filter lf (C_int on
* vint, rp parallel cp from vprop to vcm). The pfd's outputs are bench levels: up and dn both on (upb, dnb low,
* hold low), the state of the locked loop while its up and dn pulses overlap. cp_prop's code from pc = 8*pc3 +
* 4*pc2 + 2*pc1 + pc0.
* Where the nodes sit: vint at vint0 from a bench source behind Rhi (100 kOhm: vint's DC; lf's C_int shunts it
*   above 23 kHz; with both pumps on, their mismatch moves vint by about 1 mV through it); vprop on lf's rp to
*   the bias block's vcm (Rhp, 1e12 Ohm from vprop to vcm, does nothing in the noise analyses).
* Noise (1 kHz to 100 MHz, 20 points a decade, every noise vector of the plot written by wrdata; the test
*   sources carry no DC, and ngspice refers each analysis to its own named input alone):
*   pump_int_noise.txt   v(vint), input Itint (a current into vint, ac 1): the input-referred spectrum is the
*                        current into vint that makes the same noise; each device's share over the
*                        transimpedance (Rhi parallel C_int parallel the pump's output) is its own current.
*   pump_prop_noise.txt  v(vprop, vcm) (what v2i_prop's pair sees), input Itprop (a current into vprop, ac 1):
*                        the same for cp_prop; vcm's own noise moves both ends alike and drops out, except
*                        where it reaches the pump's current (its replica amplifier holds r at vcm). lf's rp is
*                        in this file as a current into vprop (4kT/rp): the filter's, there whatever the
*                        pumps do.
*   The pumps carry their noise into the filter only while their switches conduct; the jitter estimate scales
*   it by the overlap's share of the reference period (model/noise_sources.py gives the densities).
* DC currents (operating points, Rhi and Rhp altered to 1 mOhm so that vint = vint0 and vprop = vcm): up alone
*   on (dn, upb low), then dn alone on; the meters' currents into each node: iint_up_a, iprop_up_a (sourced into
*   the node, A) and iint_dn_a, iprop_dn_a (sunk from it, A; both positive).
* Figures (this deck at commits a2c5187 and 567e370, the same figures, each as a bench of a copy of the
*   configuration, `signoff sim ... --corner typ`, 2026-12-21, schematic, pc 8, vint 0.6 V; model/noise_sources.py
*   on its files; at 10 kHz, 100 kHz, 1 MHz, 10 MHz): iint_up_a 20.04 uA, iint_dn_a 20.03 uA, iprop_up_a 48.00 uA,
*   iprop_dn_a 48.06 uA (with both on, vint_v 0.60107 V, vprop_vcm_mv -0.66: the pumps' mismatch through Rhi and
*   rp). cp_int 73, 24, 8.6, 5.1 pA/rtHz into vint (its source XMps and its replica's XMpr, 4.7 each at 1 MHz, and
*   the sinks XMns and XMnr, 3.8 each: the replica's noise reaches the sink through A2); cp_prop 271, 88, 33, 22
*   pA/rtHz into vprop (the replica's XMpr and XMnr, 24 and 19 at 1 MHz, which A2 hands to every sink unit
*   through vbn, twelve times the replica's current; then the pc3 group's gate switches XMgp3p and XMgn3n, white
*   at 7.5 and 5.5 up to 100 MHz, and its sources XMps3); lf's rp 1.17 pA/rtHz, its 4kT/rp. Time: 10.5 and 9.7 s
*   of CPU (user time of the signoff command).
*---- models
* supplied by signoff: the kit's models at the corner, and the cells (bias, cp_int, cp_prop, lf)
*---- parameters
.param vint0=0.6 pc=8
.csparam vddc={vdd}
*---- stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
Ven  en 0 {vdd}
Vfor force 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
* the pfd's outputs: up and dn both on; hold low
Vhold hold 0 0
Vup  up 0 {vdd}
Vupb upb 0 0
Vdn  dn 0 {vdd}
Vdnb dnb 0 0
* cp_prop's code
Vpc0 pc0 0 {vdd*(pc - 2*floor(pc/2))}
Vpc1 pc1 0 {vdd*(floor(pc/2) - 2*floor(pc/4))}
Vpc2 pc2 0 {vdd*(floor(pc/4) - 2*floor(pc/8))}
Vpc3 pc3 0 {vdd*floor(pc/8)}
* vint's DC; vprop's hold for the DC currents (1e12 Ohm otherwise)
Vint vints 0 {vint0}
Rhi  vints vint 100k
Rhp  vprop vcm 1e12
* the noise analyses' inputs, no DC
Itint  0 vint dc 0 ac 1
Itprop 0 vprop dc 0 ac 1
*---- DUT
Xb   en force tap0 tap1 tap2 tap3 vintb vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 0 bias
Xcpi up upb dn dnb hold vint_cp ib_int vdd12 0 cp_int
Xcpp up upb dn dnb hold pc0 pc1 pc2 pc3 vprop_cp vcm ib_prop vdd12 0 cp_prop
Vmi  vint_cp vint 0
Vmp  vprop_cp vprop 0
Xlf  vint vprop vcm 0 lf
*---- loads
* the bias block's other outputs: the ring's and the V-to-Is' sinks into diode-like loads, the ladder's node on a
* cap, vbcs under the top's load
Vlr  vdd25 ib_ring 1.0
Vlv  vdd25 ib_v2i 1.0
XCi  vintb 0 cap_cmim w=163u l=163u
.include $ROOT/benches/vbcs_load.inc
*---- measures
.control
set wr_singlescale
set wr_vecnames
* ---- noise with up and dn both on, at the operating point printed first
op
let vint_v = v(vint)
let vprop_vcm_mv = (v(vprop) - v(vcm))*1e3
print vint_v vprop_vcm_mv
noise v(vint) itint dec 20 1k 100meg 1
setplot previous
wrdata pump_int_noise.txt all
noise v(vprop,vcm) itprop dec 20 1k 100meg 1
setplot previous
wrdata pump_prop_noise.txt all
* ---- DC currents, each node held: up alone, then dn alone
alter rhi = 1m
alter rhp = 1m
alter vdn = 0
alter vdnb = $&vddc
op
let iint_up_a = i(vmi)
let iprop_up_a = i(vmp)
print iint_up_a iprop_up_a
alter vdn = $&vddc
alter vdnb = 0
alter vup = 0
alter vupb = $&vddc
op
let iint_dn_a = -i(vmi)
let iprop_dn_a = -i(vmp)
print iint_dn_a iprop_dn_a
.endc
.end
