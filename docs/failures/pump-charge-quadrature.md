# Pump bench: the charges moved with the time points because meas INTEG is not the solver's rule

**Seen.** The pump bench (benches/pump.sp) reads each current as the difference of two cycles' charges, and the
static offset as one cycle's small net charge (about 0.1 fC) over a slope. In the revision of 0bbd6f7 the charges
were ngspice's `meas tran ... integ i(vmi)` over each cycle's window, and the figures moved with the largest time
step alone: the same runs (C, and the short runs at pc = 1 and pc = 0) at 19, 20 and 21 ps read mismatch_0p9_pct
1.45 / 1.04 / 1.17, offset_0p9_ps 10.79 / 11.23 / 9.48 and cp_int's up current at 0.9 V 18.429 / 18.393 / 18.435 uA
(typical, ngspice, 2026-12-21, schematic). Adding a bench source's breakpoints alone, at 20 ps, moved offset_0p9_ps
by 1.5 ps and the mismatch by 0.16 points.

**Cause.** ngspice's INTEG (ngspice-45's measure code, its function measure_rms_integral) applies Simpson's 3/8 rule
where three successive steps are equal and Simpson's 1/3 rule where two are, the trapezoid elsewhere. Under a
largest step most steps are equal; and trap leaves a point-to-point ringing in a capacitor's current after each edge
(2 ns after the +1 ns pulse of the run at pc = 1, both meters' currents alternated between about +2.2 and -2.1 uA
from one 20 ps point to the next, their mean a few tens of nA), which Simpson's weights (1, 4, 2, 4, ...) do not
cancel, so the sum depended on which points fell where. trap itself charges lf's capacitors by the trapezoid of
their current over its own points, so that sum is their charge. The trapezoid over the same runs' points (from their
wrdata output): 1.18 / 1.13 / 1.05, 9.67 / 9.70 / 9.48 ps and 18.389 / 18.392 / 18.388 uA, the spread three to ten
times smaller.

**Fix (benches/pump.sp).** Each charge is the trapezoid sum of the meter's current over the solver's time points
whose interval's middle lies in the window (vector arithmetic in the deck's control, tested on a stand-in DUT with
known charges in tests/test_pump_deck.py). With it the deck's step bounds could be checked one at a time: the pulse
windows' ends and starts, the 200 ps bound elsewhere and the 20 ps bound in the windows each moved cp_prop's pulse
charges by at most 0.06% (run pc = 1, typical, 2026-12-21). The buf, div2, div_dummy and sampler benches take `meas
integ` of their inputs' edge currents and may read the same way; not checked here.
