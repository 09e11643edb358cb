* divchain: the feedback divider's stage delays at the corner, for the loop model
*
* The chain is the top's: a CML stand-in for the ring at 2.0 GHz -> cml_div2 -> cml_div2 -> cml2cmos -> div5 ->
* the pfd's fb input and the logic's clock input. The stand-in is the div2 bench's: an npn13G2 pair with rppd
* loads (4 unit tails, 1.0 kOhm: 0.4 V single-ended, as the ring gives) switched fully by a sine behind 50 Ohm,
* with 10 fF of wire a side. div5's rstb is released at 2 ns (100 ps edge).
* Figures (each the mean over its window, 40 to 60 ns, div5 15 to 60 ns; in ps):
*   dly_d2a_ps  stage 1: each output crossing (o1p = o1n) less the input crossing (ip = in) just before it
*   dly_d2b_ps  stage 2: each output crossing (o2p = o2n) less stage 1's output crossing just before it
*   dly_c2c_ps  cml2cmos: each output crossing of vdd/2 less stage 2's output crossing just before it
*   dly_d5_ps   div5: each rising output crossing of vdd/2 less the rising clock crossing just before it
*   div5_duty_pct  div5's high time over its period
* "Just before": every stage here is faster than half its input period (tens of ps against 250 ps at the first),
* so the edge just before an output edge is the one that launched it (model/chain.py).
* Time: under a minute of one core.
*---- models
* supplied by the command (the corner's header and the cells)
*---- parameters
.param fin=2e9
*---- stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
Xb vdd12 0 0 0 0 0 0 vcm vbcs vrefsw vdd25 vdd25 vdd12 vdd12 vdd25 vdd12 0 bias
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
Vrst rstb 0 pwl(0 0 2n 0 2.1n {vdd})
*---- DUT
Xd1 ip in o1p o1n vbcs vdd25 0 cml_div2
Xd2 o1p o1n o2p o2n vbcs vdd25 0 cml_div2
Xc o2p o2n c500 vbcs vdd25 vdd12 0 cml2cmos
Xd5 c500 rstb fb vdd12 0 div5
*---- loads
* fb: 10 fF of wire to the pfd, the pfd (ref held low), and the logic's clock input (an inverter, 10 fF of wire)
Cwfb fb 0 10f
Vrefl refl 0 0
Xpfd refl fb up upb dn dnb vdd12 0 pfd
Cup up 0 5f
Cupb upb 0 5f
Cdn dn 0 5f
Cdnb dnb 0 5f
XMln lgy fb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp lgy fb vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwlg fb 0 10f
*---- measures
.option method=trap
.control
set num_threads=1
tran 2p 60n 0 5p
set wr_singlescale
set wr_vecnames
linearize
let xin = v(ip) - v(in)
let x1 = v(o1p) - v(o1n)
let x2 = v(o2p) - v(o2n)
let xc = v(c500)
let xfb = v(fb)
wrdata divchain.txt xin x1 x2 xc xfb
.endc
.end
