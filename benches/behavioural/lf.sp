* lf, behavioural stand-in (not the IP): ideal C_int on vint, R parallel C_p from vprop to vcm (loop_values.inc)
.subckt lf vint vprop vcm vss
Ci vint vss {cint}
Rp vprop vcm {rp}
Cp vprop vcm {cp}
.ends lf
