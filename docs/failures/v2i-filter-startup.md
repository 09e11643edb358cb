# V-to-I: a bias filter that a supply-ramp start cannot wait for

**Seen.** The bias filter on v2i_prop's fixed current (rhigh and cap_cmim, tens of kHz) settles in tens of
microseconds; the loop run starts from a 1 ns supply ramp and times the ring at 72 to 81 ns, and needs ictl
within about 1e-5 of its final value from then on. Transients of both V-to-Is into a diode load from a 1 ns
ramp (typical, schematic, 2026-12-19), in order:
1. A plain RC on the gate: ictl far from settled for over 100 us.
2. A switch across the filter while a timer runs, the filter charging from the plain copy diode: the charging
   current pulled the diode (20 kOhm) and drifted ictl by 9e-5 in 400 ns; an nmos switch alone did not pass the
   node's high levels during the ramp (the gate line floated at 1.5 to 1.7 V).
3. A timer of long pmos devices in series (4 x 0.5u/50u to 4 x 0.5u/200u): transients that stopped (time step
   too small) or put an inner node at -4 V; a timer gate on ib_v2i moved ib_v2i by 2 mV as its gate charge
   redistributed.
4. A handover by an inverter's edge: the switch's gate overlap and channel charge moved the 5 pF node by up to
   8.5 mV, ictl by -0.43% for 100 us; with a dummy switch, still +560 ppm for 10 us.

**Cause.** A linear low-pass of corner fc cannot settle faster than 1/(2 pi fc); a bypass has to drive the gate
from a low-impedance copy, charge the filter without loading it, and hand over without a fast edge on a switch
next to the filter's node.

**Fix.** The copy diode XMDc is buffered (the follower XFc drives its gate line), the filter is 4.35 MOhm and
5 pF (its charging current is small and comes from the buffered node), the timer is a 1/64 mirror copy (23 nA)
discharging 10 pF that starts at vdd25, and the handover uses two slow complementary ramps: tq (falling, about
2.3 mV/us) opens XS1, tu (rising, across rhigh from a pmos on tq) closes XS2 first. Same transients: ictl within
1e-4 of its final value by 73 ns into the diode (the former blocks: 66 ns), within 60 ppm over the first
microsecond, and the handover at 475 us (typical), 378 us (fast) and 591 us (slow) moves ictl by 25 to 27 ppm
over some 200 us. The ring itself (band 4, vint 0.6 V, both V-to-Is and the bias block, the same ramp): 11 ppm
from its final frequency over 72 to 81 ns and 2 ppm over 82 to 91 ns (the former blocks: 9 and -10 ppm).
In every operating point the timer has run out and the filter is in place.
