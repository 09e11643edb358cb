* cml_buf, behavioural stand-in (not the IP): a CML copy of its input, ungated (en is not modelled)
.subckt cml_buf inp inn en outp outn vbcs vdd25 vdd12 vss
Bp outp vss V = v(vdd25) - {bhv_swing}/2 + {bhv_swing}/2*tanh(10*(v(inp)-v(inn)))
Bn outn vss V = v(vdd25) - {bhv_swing}/2 - {bhv_swing}/2*tanh(10*(v(inp)-v(inn)))
.ends cml_buf
