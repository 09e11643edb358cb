# The jitter estimate

The specification's jitter row asks for 5 ps rms or less from 10 kHz to 50 MHz at typical. ngspice has no
periodic noise analysis and its devices are silent in transient, so the figure is an estimate built from two
simulated quantities, the ring's impulse sensitivity and the devices' noise spectra, carried through the locked
loop's transfer functions. No transient here has random jitter: the bench's kicks are deterministic charges that
measure the ring's sensitivity. The bench is `jitter` (sim/jitter_bench.py, a command bench run by signoff at the
typical corner).

## What the bench runs

| part | deck or code | what it gives |
|---|---|---|
| the ring at 2.0 GHz | benches/jitter_ring.sp | the ring loaded as in the top (the ten buffers' and ten samplers' load cells, buf_load and sampler_load, and the dividers), a secant search of vint to 2.0 GHz in band 4, the gains there (K_int, K_ictl, K_prop, K_sw), then 24 charge kicks of 0.72 fC into p1 and 24 into stage 1's tail node t1 at 2.5 ps steps |
| the pair's entries | benches/jitter_ring.sp again, beside the first (no gains) | its own search, then 24 kicks of 0.72 fC from XQa1's collector to its emitter and 24 voltage pulses of 1e-14 V s (2.5 mV for 4 ps) in series with XQa1's base; XQa1's collector current over the cycle |
| the probe | sim/jitter_bench.py (probe_cells) | the ring cell with XQa1's collector, base and emitter brought out as ports (ring_probe), written from signoff's cells into the bench's folder, so that a kick or a noise input can sit in series with the base; every other line is the cell's own |
| the ISFs | model/isf.py | each kick's phase in the cycle and the phase shift it made, from fitted crossing lines before and after it: each entry's h(tau) (rad/C, or rad/(V s) for the base), its mean and mean square, and the weighted means with a source's modulation |
| device noise | benches/jitter_noise.sp | .noise at the operating point: the current at ictl that the tails copy, the swing reference's equivalent noise at the replica amplifier's output, the bias block's vrefsw, stage 1's own differential noise at the ring's balanced point, and stage 1's pair and tail at the entries the kicks measure (a voltage in series with XQa1's base, a current from its collector to its emitter, a current into t1) |
| the pumps | benches/pump_noise.sp | cp_int and cp_prop with up and dn on, at the trim's pc, and their currents |
| the reference | benches/refbuf_noise.sp | refbuf's edge timing noise (each stage's own noise at its node over its slew) |
| the loop | sim/lf.sp, benches/pfd.sp | C_int, rp, C_p; the overlap of up and dn (the pumps conduct into the filter only then) |
| the budget | model/jitter.py | each source to the output's timing through the locked loop, integrated from 10 kHz to 50 MHz |

The equations are in model/jitter.py's docstring (Hajimiri and Lee's ISF, the loop's phase model of
model/loop_design.py), model/isf.py's (the ISF of an entry and the weights over the cycle) and in
sim/jitter_bench.py's (how each source enters). In short: a white current into a node gives a phase noise of
<h^2> S_i / (2 pi f)^2, a slow one <h>^2 S_i / (2 pi f)^2; a source that moves the ring's frequency by K_x gives
K_x^2 S_x / f^2; the loop high-passes what enters at the ring, 1 / (1 + G), and low-passes the reference,
G / (1 + G); the pumps' current noise enters at the filter's nodes.

## The ring over its cycle

A ring's noise is cyclostationary: a pair passes a voltage in series with its base only near balance, its
collector shot noise follows the current it carries, and its tail node sees the output's transitions. The bench
takes each of stage 1's devices at the entry it enters by and weights its density over the cycle by that entry's
own ISF; every stage is stage 1 again (five alike).

| entry | its kicks | the sources it takes (stage 1, by name) | weight over the cycle |
|---|---|---|---|
| a current into p1 (and p6, half a cycle later) | 24 of 0.72 fC into p1 | the loads XRLp1, XRLn1, XMLp1, XMLn1; the band switches XMS0..2_1, _6 and their resistors XRS0..2_1, _6 | <h_p1^2> (white), <h_p1>^2 (slow), the density at the balanced point (w = 1) |
| a voltage in series with the pair's base | 24 pulses of 1e-14 V s in series with XQa1's base | XQa1's base resistances rb and rbi, its emitter resistance re (a voltage in series with the emitter moves the junction as one in series with the base does) and rbp, which ngspice-45's VBIC noise places across re's nodes; XQb1's the same half a cycle later | <h_vb^2>, w = 1 (thermal) |
| a current from the pair's collector to its emitter | 24 of 0.72 fC from p6 to t1 | XQa1's collector shot noise ic; XQb1's the same | <h_ce^2 w>, w = XQa1's collector current over the cycle over its value at the balanced point (shot noise follows the current) |
| a current into the tail node t1 | 24 of 0.72 fC into t1 | the tail XQt1 (all its generators) and its resistor XRt1 | <h_t1^2> (white), <h_t1>^2 (slow) |
| none: at the balanced point, through p1's ISF | | XQa1's and XQb1's other generators: base shot (ib, ibep) and flicker (1/f of ibe, ibep), rc, rci, rs, the parasitic transistor's current (iccp), the thermal network | as the whole stage was taken before |

Each source's density is its share at the balanced point referred to its own entry (the ratio method on an
analysis whose input is that entry: Vkb in series with XQa1's base, Ice from p6 to t1, It1 into t1 with v(t1) as
the output); each density's white level is its least from 10 MHz to 1 GHz and its slow part what lies above. A
source of density S and modulation w gives the phase noise (<h^2 w> S_white + <h sqrt(w)>^2 S_slow) / (2 pi f)^2.
The modulation of the collector current is the current through a 0 V meter at XQa1's collector, averaged over the
ten whole cycles before the first kick at 200 phases a cycle; it is a terminal current, so that its displacement
currents, where the device is off, are counted as 0 where they make it negative.

The pumps conduct into the filter only while up and dn overlap, a share d of each reference period (2.17 % at
typical): a gate of duty d carries a white noise's density times sum |c_k|^2 = d into the band and a slow noise's
(within the band) times |c_0|^2 = d^2. The bench takes each pump device's least density from 10 to 100 MHz (the
top of its analysis) as its white level, flat past 1 / the overlap, times d, and what lies above it times d^2.

Tests with known answers (tests/test_jitter.py, tests/test_isf.py, tests/test_isf_entries.py,
tests/test_noise_sources.py, tests/test_jitter_bench.py, tests/test_jitter_ring_deck.py): a white current through
a known ISF in a time-domain phase integrator gives the closed form within 3 % (its cycle-averaged level) and 10 %
(its phase density), a slow tone is upconverted by the ISF's mean and not its rms, each loop source's transfer
follows the loop's state equations solved at each frequency, and the integral pump's noise is the reference's
form over the pump's gain when the proportional path is off; a source on for a known share of the cycle gets
that share of the weight, a sine ISF on either half of the cycle gives +-1/pi and 1/4, a raised-cosine modulation
of a cosine ISF gives 1/2 and 2 sqrt(2) / (3 pi); a synthetic run with kicks into every entry (its ISFs and its
collector current known) gives each entry's means and the collector's weighted means (against quad); the known
noise files give each entry's group; the whole ring term of the budget against its closed form through the
loop's state equations; a gated noise simulated sample by sample keeps d of its white density and d^2 of a slow
tone's power; the deck on a stand-in ring kicks every entry in order at its phases and charge; the probe refuses
a ring it can't read. Missing or garbled files, entries, generators and modulations fail.

## Today's design (baseline)

The whole run of d5f5f7f (.ci/run in a clean clone with an empty HOME, 2026-12-23, typical, schematic: TRIM_NUM's
reset value 2300, the ring and every block as in the run of f9225c1 below): **20.69 ps**, an estimate, against the
row's 5. The ring's operating point, its gains and its ISFs read the same as below; the trim takes pc 11 on its
K_int (785.86 MHz/V) where it took 9, I_prop is 59.96 uA and the loop's bandwidth 2.008 MHz against 1.76. By
source: the swing 18.97 ps, the ring's stages 4.88, the tail mirror 5.99, the control current 2.86, the pumps
0.47, rp 0.30, refbuf 0.07: the wider loop takes out more of the ring's own noise; the swing, the ring's stages,
the tail mirror, the control current and rp fall by 6 to 7%, the pumps by 2%, and refbuf rises by 1%. The bench took 1,859 s of the simulator's CPU (31.0 minutes) and 33.0 minutes of wall beside the
run's other benches.

The run before it, on the former reset value 1958:
`signoff sim signoff/opphase.toml jitter --corner typ` on the tree of f9225c1 (the ring with the band capacitors
of the slowest band's placement, the ISF's near knots merged), 2026-12-23, typical, schematic, the machine carrying
other runs: the bench 18.2 minutes of wall time and 1,840 s of simulator CPU (30.7 minutes), against its share of
40 CPU minutes: **22.1 ps** (22.11 in the bench's own two decimals), an estimate, against the row's 5. The whole
run of f9225c1 (.ci/run in a clean clone, 2026-12-23, typical, schematic) read every figure the same (1,978 s of
the simulator's CPU, 34.7 minutes of wall beside the run's other benches). The
operating point: 1.99957 GHz at vint 0.75 V in band 4 (the search's first window), pc 9, K_int 785.9 MHz/V, K_prop
253.2 MHz/V, I_int 19.50 uA, I_prop 52.01 uA, the loop's bandwidth 1.76 MHz; K_ictl 23.62 GHz/mA, K_sw 4.01
GHz/V; ictl 79.03 uA, XQa1's collector 264.4 uA at the balanced point; the pumps conduct for 2.165 % of each
reference period.

The ISFs (24 kicks an entry, 36 for the pair's two): p1 <h^2> 1.278e26 (rad/C)^2, <h> 7.91e11 rad/C; the tail
node t1 <h^2> 1.049e26 (0.82 of p1's), <h> 3.90e11; XQa1's collector to emitter <h^2> 2.17e26, weighted by its
current <h^2 w> 3.53e25 (0.16 of the unweighted), <h sqrt(w)> -6.77e11, w's mean 1.006; in series with XQa1's
base <h^2> 1.07e21 (rad/(V s))^2, <h> 2.8e9 (its 36 kicks as 33 knots: the failure note "Jitter bench: two kicks
4e-4 of a cycle apart bent the ISF's spline").

| source | ps rms (estimate) | the former ring (c112966, 2026-12-22) |
|---|---|---|
| the swing: the bias block's vrefsw (its XR2 9.10, XQ1 5.37, the bandgap mirror's XM2 5.21 and XM1 5.20, XRso 5.00), the replica amplifier's pair (4.82 and 4.80), the replica half stage (XRrt 4.39, XMLr 4.09) | 20.28 | 19.78 |
| the ring's own stages | **5.20** | 5.17 |
| of which: the loads and bands (p1) | 2.73 | 2.73 |
| the pair's base-side resistances (in series with the base) | 2.48 | 2.50 |
| the pair's collector shot noise (collector to emitter, by its current) | 2.06 | 2.07 |
| the tails (t1) | 2.86 | 2.79 |
| the pair's other generators (at the balanced point) | 0.97 | 0.97 |
| the ring's tail mirror (its XRd 5.40) | 6.38 | 6.51 |
| the control current (the V-to-Is, the bias block) | 3.04 | 3.11 |
| the pumps (white by d, slow by d^2) | **0.48** | 0.49 |
| the loop filter's rp | 0.32 | 0.32 |
| refbuf | 0.07 | 0.07 |
| all | **22.11** | 21.69 |

The former ring's figures are this bench's at commit c112966 (the same method, the ISF's knots as they were; the
whole run of 358648c read them to their digits). At the new operating point, 0.75 V in band 4, K_sw is 4.01 GHz/V
against 3.99 and the loop's bandwidth 1.76 MHz against 1.84; the swing's rise (19.78 to 20.28 ps) was not split
between the two.

The pumps' figure takes the least of each device's density from 10 to 100 MHz as its white level; cp_prop's
density still falls from 30 to 100 MHz (41 to 14 pA/rtHz on the former ring's run), so the white level past the
analysis' 100 MHz is not known from these runs.

The swing reference is the largest source, as the design review of 6243a57 found: the swing sets the ring's
delay as directly as the tail current does (K_sw 4.01 GHz/V on a 0.36 V swing), and nothing filters it. The
ring's own devices leave 5.2 ps at 9.0 mW through a 1.76 MHz loop: alone at the row's 5.

## The kicks' amounts

The ISF is read from the phase that a kick leaves, so each kick must be small enough to be linear and large
enough to stand above the fits' floor of a few fs. Runs of the ring deck with the pair's entries alone (the
deck's header, at commit 83883f9 (not in the project: the same change rebased is fe988d7), 2026-12-22, typical, schematic) at 0.5, 1, 2 and 4 times each amount: the
base's pulses of 2e-14 and 4e-14 V s agree within 1% (1e-14 read 12% high from the floor, so the bench takes
2e-14); the collector-to-emitter kicks at half and twice 0.72 fC within 1.3%, the tail node's within 1.8%.

## What the estimate leaves out

- The dividers', the pfd's and the samplers' own noise (the pfd's and dividers' timing enters as the reference's
  does, low-passed).
- The entries of the pair's base current (its shot and flicker noise, from its internal base to its emitter), of
  its collector and substrate resistances and of the parasitic transistor: not kicked, taken at the balanced point
  through p1's ISF (0.97 ps above).
- The loads' pmos noise over the cycle: taken at the balanced point's level for the whole cycle (w = 1).
- The collector current's modulation is its terminal current (its junctions' displacement currents in it).
- A tail's base noise reaches the other tails through ictl: in the tail mirror, and again at t1.
- The pumps' noise above their analysis' 100 MHz (their white level is taken as flat from there past 1 / the
  overlap).
- The correlation of a bias device that reaches the ring both through ictl and through vrefsw (the bandgap and
  vbcs): each path is counted alone.
- The other corners: the row is at typical.

## What comes next

The ring's bias rework: a filtered swing reference (a corner near 10 kHz, with a start-up bypass), a quieter replica amplifier, the tails' current and degeneration (the tail mirror's
XRd; the tails' own 2.8 ps at t1), and the ring's own noise (5.2 ps with its tails), which needs more current for
the same swing or a ring of fewer, faster stages; each change measured by this bench and the block benches at the
three corners.

### The swing filter and the benches' start

A low-pass on vrefsw below the loop's 2 MHz is the largest step (the swing is 20.28 of the 22.1 ps), and its start
is what stops it today (worked from the bias block's header and the benches' timelines; no run). An RC of 250 kOhm
and 40 pF (a 10 us time constant) settles to 1 mV of the 0.40 V swing in six of them, 60 us. A bypass across the
resistor during a one-shot of en leaves the capacitor charged through the swing resistor Rsw (3.96 kOhm): 158 ns,
0.95 us to 1 mV. A faster precharge needs a source of a few hundred Ohm for 16 pC and a switch of some hundreds of
Ohm, whose channel and overlap charge at the handover (tens of fC into 40 pF: 0.5 to 1.5 mV, 0.1 to 0.4% of the
swing) leaves the ring 2 to 6 MHz (K_sw 4.01 GHz/V), 1,000 to 3,000 ppm, off, decaying over the 10 us, against the -16 ppm that the loop bench
reads at typical today (loop-ring-offset). Every transistor bench starts the top from a supply ramp and the loop
bench's pieces close the loop 134 ns after it; the logic waits 50 reference cycles (0.5 us) for the bias before its
band search. So the filter comes with two other changes: the logic's bias wait long enough for the precharge (the
lock time, 15 us at most, has room for a few microseconds), and the benches' start from the settled operating point
(the top with its supplies up at their DC levels and a kick that starts the ring) instead of the ramp, which the
filter's microseconds make necessary and which also takes the ramp's 90 ns out of every run.

