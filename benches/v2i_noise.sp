* v2i_noise: the control path's current noise at the ring's tail mirror (.noise), for the jitter estimate of
* the V-to-Is and the bias block alone
*
* The circuit is the v2i bench's: the bias block with its real sinks, both V-to-Is into ictl, the ring (band 0)
* as their load, whose tail-mirror diode takes the sum and whose tails and replica load ictl with their base
* currents. vint is held at 0.6 V by a bench source (the integral node sits on the loop filter's C_int; its
* own noise belongs to the pumps and the filter) and vprop = vcm (a 0 V source: vcm's noise is common to both
* gates of the pair). The pumps' bias outputs sit at their users' diode voltage through 0 V meters.
* Output: .noise of v(ictl) with the input a test current Itest into ictl (ac 1, no DC), so that ngspice's
* input-referred noise is the current at ictl that would make the same noise there: the noise of the current
* the ring's tails copy, each device's share divided by the same transimpedance. 1 kHz to 100 MHz, 20 points a
* decade. The operating point is the filtered one (v2i_prop's start-up timer has run out in an operating
* point); rshunt (1e12 Ohm a node, 4kT/R = 1.7e-32 A^2/Hz) lets it converge. The default sparse solver: KLU
* breaks .noise.
* Writes v2i_noise.txt (every noise vector of the noise1 plot, and ictl_dc, the operating point's ictl, as a
* column); benches/v2i_noise_post.py turns it into the jitter of the control path through the locked loop and
* prints ctl_rj_ps with the largest sources. The deck prints ictl_ua. About 8 s a corner with the post (one
* core).
*---- models
* supplied by signoff: the kit's models at the corner, and the cells (bias, v2i_int, v2i_prop, ring)
*---- parameters
.param vint0=0.6
.option rshunt=1e12
*---- stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
Ven  en 0 {vdd}
Vfor force 0 0
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vtap2 tap2 0 0
Vtap3 tap3 0 0
* vint from a bench source (the integral node, a capacitor node in the IP); vprop = vcm
Vint vint 0 {vint0}
Vdv  vprop vcm 0
* the noise analysis' input: a test current into ictl, no DC
Itest 0 ictl dc 0 ac 1
*---- DUT
Xb en force tap0 tap1 tap2 tap3 vintb vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 0 bias
Xvi vint ictli vdd25 vdd12 0 v2i_int
Xvp vprop vcm ictlp ib_v2i vdd25 0 v2i_prop
*---- loads
* the ring, band 0: its tail mirror takes ictl, its replica amplifier ib_ring; each V-to-I through a meter
Vmi ictli ictl 0
Vmp ictlp ictl 0
Xr   ictl 0 0 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vrefsw ib_ring vdd25 0 ring
* the pumps' bias outputs, each at its user's diode voltage (as in the bias bench)
Vi   vi 0 {vdd-0.5}
Vmip vi ib_int 0
Vp   vp 0 {vdd-0.5}
Vmpp vp ib_prop 0
XCi  vintb 0 cap_cmim w=163u l=163u
*---- measures
.control
let ictl0 = vector(2)
op
let ictl_ua = (i(vmi) + i(vmp))*1e6
let ictl0[0] = ictl_ua
print ictl_ua
noise v(ictl) Itest dec 20 1k 100meg 1
setplot noise1
let ictl_dc = frequency*0 + ictl0[0]*1e-6
set wr_singlescale
set wr_vecnames
wrdata v2i_noise.txt all
.endc
.end
