* lf: the loop filter's values at the corner, for the loop model (C_int on vint, rp parallel cp from vprop to vcm)
*
* Method: an ac source of 1 V at 1 MHz on one node at a time, the others at 0 V (ac ground). C_int is the
* imaginary part of vint's admittance over 2 pi f; rp the inverse of the real part, and cp the imaginary part
* over 2 pi f, of the admittance from vprop to vcm. Each figure includes the block's own wire loads (Cw*),
* as the loop has them. Time: a second.
*---- models
* supplied by the command (the corner's header and the cells)
*---- parameters
.param fac=1meg
*---- stimulus
Vi vint 0 dc 0.6 ac 0
Vp vprop 0 dc 0.6 ac 0
Vc vcm 0 dc 0.6
*---- DUT
Xlf vint vprop vcm 0 lf
*---- loads
* none: the sources are the pumps' and V-to-Is' nodes
*---- measures
.control
alter vi ac = 1
ac lin 1 1meg 1meg
let yi = -i(vi)
let lf_cint_pf = imag(yi)/(2*pi*1e6)*1e12
print lf_cint_pf
alter vi ac = 0
alter vp ac = 1
ac lin 1 1meg 1meg
let yp = -i(vp)
let lf_rp_kohm = 1/real(yp)/1e3
let lf_cp_pf = imag(yp)/(2*pi*1e6)*1e12
print lf_rp_kohm lf_cp_pf
.endc
.end
