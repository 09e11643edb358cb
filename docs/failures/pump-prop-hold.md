# cp_prop: no hold, so a lost reference ran vprop to its rail

**Seen.** In the first loop run, after the reference stopped, the pfd kept pumping on fb edges alone: vprop fell
405 mV and the ring ran 8% slow within 70 ns of the last reference edge, although cp_int's hold was high. The
pump bench shows the same with the earlier cp_prop (no hold port) in its run A (typical, schematic,
2026-12-19, the bench's deck run by ngspice with that cell): hold high from 90 ns and up held high by the
reference's edges from 92.5 ns, vprop stood 495 mV above vcm at 200 ns (1.07 V against 0.58 V) and was still
rising.

**Cause.** Only cp_int had a hold. cp_prop's steering followed up and dn whatever the logic's state, so a
reference without feedback (or feedback without reference) held one of its currents on into lf's rp: 48 uA
into 12.2 kOhm is 590 mV, more than vprop's range of vcm +- 0.2 V. The same happens while the logic forces the
taps with the loop open.

**Fix (blocks/cp_prop.sp).** cp_prop has a `hold` port after dnb, as the architecture page's decision on hold
has it: its four switch drivers are gates, gpi = NAND(up, holdb), gpdum = NOR(upb, hold), gni = NOR(dnb, hold),
gndum = NAND(dn, holdb), with one inverter for holdb, so hold high steers both currents to vcm. The top and the
benches wire `hold` to the same net as cp_int's. In the pump bench's run A with the new cell, vprop - vcm is
0.46 mV over 180 to 200 ns (`hold_vprop_mv`), and with vprop held at vcm, hold high and up or dn held on, the
current into vprop is 0.06 nA (`ip_hold_na`, 0.04 mV/us on lf's cp) (typical, pump bench, signoff sim,
2026-12-19, schematic). The gates keep the pulse currents within 0.7% of the inverters' (run A, the same copy) and the steering
pairs aligned within 4.1 ps (`prop_steer_skew_ps`), against 6.5 ps with the inverters.
