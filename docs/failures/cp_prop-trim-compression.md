# cp_prop: the trim compressed at the larger codes

**Seen.** The pump bench's trim row (pump_trim, at most 5%) read 8.59 / 7.35 / 11.86% at typical / slow / fast
with the cell of 6ba2484, each the pc = 1 bit reading above its binary share of the step from pc = 0 to 15, and
its match row (pump_match, at most 3%) read 3.49% at slow (cp_prop at pc = 0, the sink the stronger) (pump bench,
`signoff sim signoff/opphase.toml pump --corner X`, 2026-12-21, schematic). The pulse currents fell the further
below 4 uA x (4 + pc) the larger the code: at typical I(0) = 15.57 and I(15) = 67.99 uA against 16 and 76.

**Cause.** The sources and sinks had no cascode (single 0.26u-long units straight on the switch nodes ps and
ns). During a pulse ps and ns follow vprop, which moves on lf's cp by about 20 mV at pc = 0 and 90 mV at pc = 15
in 2 ns, and they carry the switches' drop, which also grows with the current; the units' output conductance
times an excursion that grows with the current takes a loss that grows with the square of the code's current,
so the whole step from pc = 0 to 15 came out short and the small bits' shares long. With vprop and vcm held at
vdd/2 through 1 Ohm under the same pulses the typical figure was 2.93%, the rest being the switches' drop (the
pump bench's header). The slow match miss came at pc = 0, where the main switches carry 16 uA while the
replica's switches are scaled for 48 uA: without cascodes the replica's units, which set the sinks' bias, worked
at other drain voltages than the main ones.

**Fix (blocks/cp_prop.sp, c37527c).** Every source and sink group feeds its switch node through its own
cascode (PMOS 0.6u/0.13u and NMOS 0.5u/0.13u per unit), so every unit's drain stays put whatever vprop and the
switches do; the bias diode and the replica are cascoded the same way; the cascode gates come from two diode
branches of the block (2 uA each) and each has 0.5 pF of cap_cmim. Ports, the bias pin, the currents, hold, the
switch drivers and the steering switches are as before.

**Attempts.** Both with the same bench and command, 2026-12-21, schematic.

| cell | trim_err_pct typ / slow / fast | mismatch_pct typ / slow / fast |
|---|---|---|
| 6ba2484 (no cascodes) | 8.59 / 7.35 / 11.86 | 1.74 / 3.49 / 1.44 |
| cascodes 2u/0.13u (PMOS and NMOS), gates undecoupled, vcn's diode 0.25u/2.5u | 3.68 / 2.27 / not run | 2.81 / 1.72 / not run |
| c37527c (cascodes 0.6u and 0.5u, gates decoupled, vcn's diode 0.25u/3.5u) | 0.55 / 0.61 / 0.94 | 1.29 / 0.87 / 2.19 |

The wide cascodes put more drain capacitance on ps and ns, whose charge through vprop's excursion never
reaches lf (pulse currents at typical 14.59 and 67.65 uA at pc = 0 and 15, the up/dn mismatch 2.8% at every code),
and their undecoupled gates let the output admittance vary with frequency (the cell's header gives the
small-signal test). With c37527c the largest figures are cp_int's at typical and slow (-1.29 at vint 0.6 V,
-0.87 at 0.3 V) and cp_prop's +2.19 at pc = 0 at fast; cp_prop's pulse currents are I(0) 15.28 / 14.55 / 16.37 uA
and I(15) 72.64 / 69.13 / 77.52 uA, below the static 16.07 and 75.91 at typical by about 3% of drain charge and by
the bias block's current at the corner (the cell's header). The planted fault cp_prop_pc3_weight (pc3 built with twice
its units, regenerated for the cascoded cell) read trim_err_pct 34.06 at typical on a patched copy outside the
tree (the same command).
