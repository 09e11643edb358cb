* bias bench, the stand-in circuit: the bias block under the top's whole load on vbcs (stand-ins of its blocks'
* tails), its sinks into their users' diode voltages, the loop filter on vint; loaded by benches/bias.sp's control
* as a second circuit, whose analyses run on it (that deck's header says what they measure)
*---- models
* this run's own: the lines of the run's deck that set the kit's models, the corner's temperature, parameters
* and options, and the cells (standin_header.inc, written by benches/bias.sp's control)
.include standin_header.inc
*---- parameters
.param cint=69.6p
*---- stimulus
* supplies ramp from 0 in 1 ns in the transient; their dc values serve the operating points
Vd25 vdd25 0 dc {vdd25} pwl(0 0 1n {vdd25})
Vd12 vdd12 0 dc {vdd} pwl(0 0 1n {vdd})
* en high, low over 8.5 to 9.0 us (100 ps edges)
Ven  en 0 dc {vdd} pwl(0 {vdd} 8.5u {vdd} 8.5001u 0 9.0u 0 9.0001u {vdd})
Vfor force 0 dc {vdd}
* tap code (tap3..tap0): 7, then 8 at 1.5 us, 7 at 2.3 us, 0 at 3.1 us, 15 at 4.5 us, 0 at 6.5 us (100 ps edges)
Vt0 tap0 0 dc 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0 2.3u 0 2.3001u {vdd} 3.1u {vdd} 3.1001u 0 4.5u 0 4.5001u {vdd}
+ 6.5u {vdd} 6.5001u 0)
Vt1 tap1 0 dc 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0 2.3u 0 2.3001u {vdd} 3.1u {vdd} 3.1001u 0 4.5u 0 4.5001u {vdd}
+ 6.5u {vdd} 6.5001u 0)
Vt2 tap2 0 dc 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0 2.3u 0 2.3001u {vdd} 3.1u {vdd} 3.1001u 0 4.5u 0 4.5001u {vdd}
+ 6.5u {vdd} 6.5001u 0)
Vt3 tap3 0 dc 0 pwl(0 0 1.5u 0 1.5001u {vdd} 2.3u {vdd} 2.3001u 0 4.5u 0 4.5001u {vdd} 6.5u {vdd} 6.5001u 0)
*---- DUT
Xb en force tap0 tap1 tap2 tap3 vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 0 bias
*---- loads
* the sinks, each through a meter into its user's diode voltage
Vmr  vdd25r ib_ring 0
Vr   vdd25r 0 dc {vdd25-1.0} pwl(0 0 1n {vdd25-1.0})
Vmv  vdd25v ib_v2i 0
Vv   vdd25v 0 dc {vdd25-1.0} pwl(0 0 1n {vdd25-1.0})
Vmi  vdd12i ib_int 0
Vi   vdd12i 0 dc {vdd-0.5} pwl(0 0 1n {vdd-0.5})
Vmp  vdd12p ib_prop 0
Vp   vdd12p 0 dc {vdd-0.5} pwl(0 0 1n {vdd-0.5})
* the unit tail
XQt  ct vbcs et 0 npn13G2v Nx=1
XREt et 0 0 rppd w=1u l=7.42u
Vct  vdd25c ct 0
Vc   vdd25c 0 dc {vdd25-0.9} pwl(0 0 1n {vdd25-0.9})
* the top's load on vbcs, block by block (areas as counted above); emitters return to lret
.subckt div2_tails c b r
XQ1 c b e1 0 npn13G2v Nx=6
XR1 e1 r 0 rppd w=6u l=7.42u
.ends div2_tails
.subckt ref2cml_tails c b r
XQ1 c b e1 0 npn13G2v Nx=8
XR1 e1 r 0 rppd w=8u l=7.42u
XQ2 c b e2 0 npn13G2v Nx=8
XR2 e2 r 0 rppd w=8u l=7.42u
XQ3 c b e3 0 npn13G2v Nx=8
XR3 e3 r 0 rppd w=8u l=7.42u
XQ4 c b e4 0 npn13G2v Nx=8
XR4 e4 r 0 rppd w=8u l=7.42u
XQ5 c b e5 0 npn13G2v Nx=8
XR5 e5 r 0 rppd w=8u l=7.42u
.ends ref2cml_tails
.subckt sampler_tails c b r
XQ1 c b e1 0 npn13G2v Nx=4
XR1 e1 r 0 rppd w=4u l=7.42u
.ends sampler_tails
.subckt buf_tails c b r
XQ1 c b e1 0 npn13G2v Nx=8
XR1 e1 r 0 rppd w=8u l=7.42u
XQ2 c b e2 0 npn13G2v Nx=6
XR2 e2 r 0 rppd w=6u l=7.42u
.ends buf_tails
Xld1 cl vbcs lret div2_tails
Xld2 cl vbcs lret div2_tails
Xld3 cl vbcs lret div2_tails
Xld4 cl vbcs lret div2_tails
Xld5 cl vbcs lret div2_tails
Xld6 cl vbcs lret div2_tails
Xlr  cl vbcs lret ref2cml_tails
Xls0 cl vbcs lret sampler_tails
Xls1 cl vbcs lret sampler_tails
Xls2 cl vbcs lret sampler_tails
Xls3 cl vbcs lret sampler_tails
Xls4 cl vbcs lret sampler_tails
Xls5 cl vbcs lret sampler_tails
Xls6 cl vbcs lret sampler_tails
Xls7 cl vbcs lret sampler_tails
Xls8 cl vbcs lret sampler_tails
Xls9 cl vbcs lret sampler_tails
Xlb0 cl vbcs lret buf_tails
Xlb1 cl vbcs lret buf_tails
Xlb2 cl vbcs lret buf_tails
Xlb3 cl vbcs lret buf_tails
Xlb4 cl vbcs lret buf_tails
Xlb5 cl vbcs lret buf_tails
Xlb6 cl vbcs lret buf_tails
Xlb7 cl vbcs lret buf_tails
Xlb8 cl vbcs lret buf_tails
Xlb9 cl vbcs lret buf_tails
Vcl  vdd25l cl 0
Vl   vdd25l 0 dc {vdd25-0.9} pwl(0 0 1n {vdd25-0.9})
Vlret lret 0 dc 1.0 pwl(0 0 1u 0)
* the loop filter on vint (its vcm end on the block's vcm)
Xlf vint vprop vcm 0 lf
* the leakage meter: vint held through Rlk, 1e15 Ohm (0.9 fA at 0.9 V) except in the leakage runs
Vlk vlk 0 dc 0.3
Rlk vint vlk 1e15
.end
