* refbuf, behavioural stand-in (not the IP): a 1.2 V copy of ref_in's level, sharpened
.subckt refbuf ref_in ref vdd12 vss
Bo ref vss V = 0.6 + 0.6*tanh(20*(v(ref_in)-0.6))
.ends refbuf
