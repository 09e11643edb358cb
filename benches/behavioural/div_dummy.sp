* div_dummy, behavioural stand-in (not the IP): no load on the phases, as the behavioural cml_div2's input (a B
* source that reads inp - inn) has none; 1 TOhm a side keeps the subcircuit's nodes defined
.subckt div_dummy inp inn vbcs vdd25 vss
Rp inp vss 1e12
Rn inn vss 1e12
.ends div_dummy
