# Bias: vbcs sagged under the top's tails

**Seen.** In the ring bench's circuit (the top's loads on vbcs) the unit tail carried 92.6 / 62.6 / 123 uA
(typical / slow / fast) against 106 / 91.5 / 125 uA in the bias bench of the time, -13% and -32%; vbcs fell from
1.000 V to 0.964 V at typical, the ring's swing reference to 0.358 V (0.40 V by design), and ib_int and ib_prop
were 12% (typical) and 26% (slow) low. The bias bench had loaded vbcs with one unit tail and did not show it.

**Cause.** Nothing buffered vbcs: it was the reference diode itself, 100 uA through 14.4 kOhm from vdd25, with
40 fF of wire. The top puts 256 unit emitter areas of npn13G2v on vbcs (cml_div2 6 x 6, ref2cml 40, ten
mpd_sampler 4 each, ten cml_buf 14 each). At 100 uA a unit their base currents are 25 mA / beta: about 35 uA at
typical (beta 720) and 100 uA at slow (beta 255), taken from the diode's 100 uA.

**Fix.** A beta helper: the reference diode Q0's collector drives a follower (npn13G2v Nx=2, its own 0.2 mA
bias), which supplies the tails' base currents from vdd25; Q0 loses only the follower's base current. A
0.8 pF cap_cmim at Q0's collector compensates the loop, 2.4 pF decouples vbcs. The bias bench now loads vbcs
with the top's whole load (stand-ins of the same emitter area for each block and instance, collectors at
vdd25 - 0.9 V) and prints the tail with and without it. Bias bench, schematic, 2026-12-19: the unit tail
moves by 0.06% / 0.43% / 0.007% from no load to the whole load (typical / slow / fast) and vbcs by 0.014% /
0.11% / 0.002%; the swing reference is 399.8 / 399.4 / 399.9 mV below vdd25 under the whole load.
