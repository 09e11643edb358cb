# isf_known: a synthetic run folder of the jitter ring bench

Generated, not simulated: `python3 tests/cases/isf_known/generate.py` writes `kicks.txt` and `wave.txt` into this
folder, as benches/jitter_ring.sp writes them (its docstring says how: an ideal ring at 500 ps whose kicks move its
phase by a known h(tau) q, h = -0.3e13 + 2.5e13 sin(2 pi tau) + 0.6e13 cos(4 pi tau + 0.3) rad/C, 24 kicks of
0.72 fC six periods apart and three of 1.44 fC, a disturbance of 0.004 cycles for 1.2 periods after each kick, the
waves written at their corners). `tests/test_isf.py` checks that the generator gives these two files byte for byte,
and that model/isf.py reads back each kick's phase and h, the means over the cycle and the linearity.
