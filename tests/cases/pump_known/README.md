# pump_known: a pump bench run.log with known currents

Written for these tests, not simulated: `run.log` holds ngspice's banner lines and the `name = value` lines that
benches/pump.sp prints, with currents chosen so that the rows' figures are known in closed form: cp_prop's mean is
16 uA at pc 0 and 76 uA at pc 15, each trim bit's step its binary 4 x pc uA scaled by 1.05, 0.97, 1.02 and 0.99
(pc 1, 2, 4, 8: bit errors of +5, -3, +2 and -1 %), and the up/dn pairs give the mismatches that
`tests/test_pump_post.py` lists in its docstring (its known answers, worked there from these numbers). Runs B and
C's cp_prop lines carry other currents, which the rows must not read.
