* ring, behavioural stand-in (not the IP): an amplitude-held quadrature oscillator at f0 + kf*(ictl - i0),
* ten CML phases p_k = vdd25 - swing/2 + swing/2*tanh(4*cos(theta - k*36 deg)); ictl sinks into 0.85 V.
.subckt ring ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vrefsw ib_ring vdd25 vss
Rs ictl nd 100
Vd nd vss 0.85
Bw w vss V = 6.283185307*({bhv_f0} + {bhv_kf}*((v(ictl)-0.85)/100 - {bhv_i0}))
Bx vss x I = 1p*(-v(w)*v(y) + 1e9*(1-v(x)*v(x)-v(y)*v(y))*v(x))
By vss y I = 1p*(v(w)*v(x) + 1e9*(1-v(x)*v(x)-v(y)*v(y))*v(y))
Cx x vss 1p
Cy y vss 1p
Rib ib_ring vdd25 10k
Ik vss x pulse(0 10u 0 10p 10p 200p 1)
Bp0 p0 vss V = v(vdd25) - {bhv_swing}/2 + {bhv_swing}/2*tanh(4*(v(x)*1.000000 + v(y)*0.000000))
Bp1 p1 vss V = v(vdd25) - {bhv_swing}/2 + {bhv_swing}/2*tanh(4*(v(x)*0.809017 + v(y)*0.587785))
Bp2 p2 vss V = v(vdd25) - {bhv_swing}/2 + {bhv_swing}/2*tanh(4*(v(x)*0.309017 + v(y)*0.951057))
Bp3 p3 vss V = v(vdd25) - {bhv_swing}/2 + {bhv_swing}/2*tanh(4*(v(x)*-0.309017 + v(y)*0.951057))
Bp4 p4 vss V = v(vdd25) - {bhv_swing}/2 + {bhv_swing}/2*tanh(4*(v(x)*-0.809017 + v(y)*0.587785))
Bp5 p5 vss V = v(vdd25) - {bhv_swing}/2 - {bhv_swing}/2*tanh(4*(v(x)*1.000000 + v(y)*0.000000))
Bp6 p6 vss V = v(vdd25) - {bhv_swing}/2 - {bhv_swing}/2*tanh(4*(v(x)*0.809017 + v(y)*0.587785))
Bp7 p7 vss V = v(vdd25) - {bhv_swing}/2 - {bhv_swing}/2*tanh(4*(v(x)*0.309017 + v(y)*0.951057))
Bp8 p8 vss V = v(vdd25) - {bhv_swing}/2 - {bhv_swing}/2*tanh(4*(v(x)*-0.309017 + v(y)*0.951057))
Bp9 p9 vss V = v(vdd25) - {bhv_swing}/2 - {bhv_swing}/2*tanh(4*(v(x)*-0.809017 + v(y)*0.587785))
.ends ring
