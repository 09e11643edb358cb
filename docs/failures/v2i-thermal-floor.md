# V-to-I: a 2 ps share for the control path is below the floor of a 75 uA current

**Seen.** After the rework of the V-to-Is (see the note on the control path's 21 ps), the v2i_noise bench gives
ctl_rj_ps 3.08 at typical (schematic, 2026-12-19), not under 2 ps. Its largest source is the fixed current's
own degeneration resistor, XRc in v2i_prop: 0.77 pA/rtHz at ictl, white, 1.83 ps alone (35% of the power);
next v2i_int's output resistor XRo (0.44 pA/rtHz, 1.06 ps), the pair's XRg (0.34 pA/rtHz, 0.82 ps) and
v2i_int's XRs (0.36 pA/rtHz, 0.85 ps).

**Cause.** A current I defined by a resistor with V across it carries at least 4kT I/V of noise (a MOS defining
it with an overdrive V gives about the same). Through the ring's gain K = 2.0 GHz/75 uA = 26.7 GHz/mA and the
2 MHz loop, 1 pA/rtHz of white current at ictl is 2.39 ps (the bench's post, the design values); under 2 ps needs
under 0.84 pA/rtHz in all. The whole 75 uA comes from vdd25 (2.375 V at slow) into the ring's diode at
0.84 to 0.98 V, which leaves about 1.2 V for resistor and overdrive: 4kT x 75 uA/1.2 V = 1.0e-24 A^2/Hz,
1.0 pA/rtHz, 2.4 ps before any transconductor. The integral path adds its output resistor (4kT/44 kOhm, the
largest XRo that leaves the mirror working at vint 0.9 V) and the proportional path 4kT gprop. A lower gain
within the interface (0.40 and 0.14 of ictl per volt) changes these by a few per cent.

The ring's own tail mirror, the same current into a diode with 0.15 V of emitter rppd, shows 6.8 ps at ictl in
the same run (ring_mirror_rj_ps), more than the control path: it has the same floor with far less voltage.

**What would reach it.** Less relative noise needs more current or more voltage per unit current: for example the
fixed part of the tails' current from a filtered source of the ring's own (its ib_ring reference), so that ictl
carries only the 15 to 20 uA that the V-to-Is modulate; or an ictl of 150 uA or more. Both change the interface
that the ring is sized to (75 uA, 0.40 to 0.45 and 0.14 to 0.18 of ictl per volt), so neither is done here.
