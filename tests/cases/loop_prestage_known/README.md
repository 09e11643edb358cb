# loop_prestage_known: the loop bench's pre-stage tables with known figures

`generate.py` (in this folder; `python3 tests/cases/loop_prestage_known/generate.py`) writes `loop_ring.txt` and
`loop_pump.txt` in the forms that `benches/loop_ring.sp` and `benches/loop_pump.sp` write, from a ring, pumps and a
pfd of known values (the generator's docstring lists them). `tests/test_loop_prestage.py` reads them, and variants
of them that it writes itself, and checks `sim/loop_prestage.py`'s figures against answers worked in closed form
there: band 4 (its count 125.8, band 3's 144), the pair of taps 8 and 9, vint 0.628056 V and K_int 825.8 MHz/V at
2.0 GHz (the quadratic's root and slope), K_prop 270 MHz/V, pc 8 (a gain of 158.8 tenths), a static error of
-11.5 ps (cp_prop's charge zero 3 ps later), the settled state that holds vint against the ladder's leak, the pumps' currents, the pfd's 212 ps overlap and delays, refbuf's 153 ps, the ladder's 0.07 nA.
