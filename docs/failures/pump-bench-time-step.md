# Pump bench: the up/dn mismatch moved with the solver's time points

**Seen.** The pump bench reads each pump's up and dn currents from the charge of a 2 ns and a 1 ns pulse into the
loop filter, and the mismatch row (pump_match) takes their difference over their mean. With the bench's time
step of at most 50 ps, cp_prop's mismatch at pc = 0 read -1.70% in the deck of dfa7aad and -0.18% once the
deck's held runs, with their sources' breakpoints, were taken out: the circuit and the pulses were the same and
only the solver's time points differed (typical, schematic, `signoff sim signoff/opphase.toml pump --corner typ`,
2026-12-21). Runs of the later deck's three 90 ns runs at pc = 1, 0 and 15 alone, with ngspice at other steps
(the same run.sp, typical, 2026-12-21):

| maximum step | pc = 0 | pc = 1 | pc = 15 | CPU time of the three runs |
|---|---|---|---|---|
| 50 ps | -0.18% | -0.16% | -1.50% | 66 s |
| 50 ps, trtol=1 | -1.79% | -1.42% | -1.66% | 105 s |
| 30 ps | -1.82% | -1.52% | -1.69% | 112 s |
| 20 ps | -1.84% | -1.63% | -1.68% | 104 s |
| 10 ps | -1.67% | -1.41% | -1.68% | 165 s |

The means of up and dn (what the model and the trim row read) moved by 0.3% at most.

**Cause.** Each current is the difference of the charges of two pulses, 1 ns of it (15.5 fC at pc = 0): a
quarter of a fC between how the solver's steps resolve the two pulses' edges (the pfd's reset, the steering
switches' injection) is 1.6% of it. Inferred from the table, not traced step by step: a smaller largest step and
a tighter trtol (which makes the steps at the edges finer) both bring the readings together.

**Fix (benches/pump.sp).** Every transient steps at most 20 ps, where the readings agree with 10 ps and with
30 ps within 0.2 points; it costs about 1.6 times the CPU time of 50 ps. The bench pays for part of it with what
nothing read: its held runs (DC currents into a held vprop) are gone, and the five short runs at vint 0.6 V
(pc = 1, 2, 4, 0 and 15) run the four current pulses right after their two settling cycles, 61 ns in place of 90.

**Later.** The readings above were taken with ngspice's `meas integ`, whose Simpson's rules made part of that spread
(the failure note "Pump bench: the charges moved with the time points because meas INTEG is not the solver's
rule"). The bench now sums the trapezoid of the solver's own points and still steps at most 20 ps in each pulse,
from 0.25 ns before its earlier edge to 1 ns after its later one; elsewhere it steps at most 200 ps, and 2 ns in
the hold.
