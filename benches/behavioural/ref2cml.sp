* ref2cml, behavioural stand-in (not the IP): the 1.2 V reference as a CML pair
.subckt ref2cml ref ckp ckn vbcs vdd25 vdd12 vss
Bp ckp vss V = v(vdd25) - {bhv_swing}/2 + {bhv_swing}/2*tanh(8*(v(ref)-0.6))
Bn ckn vss V = v(vdd25) - {bhv_swing}/2 - {bhv_swing}/2*tanh(8*(v(ref)-0.6))
.ends ref2cml
