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
| the ring at 2.0 GHz | benches/jitter_ring.sp | the ring loaded as in the top (the ten buffers' and ten samplers' load cells, buf_load and sampler_load, and the dividers), a secant search of vint to 2.0 GHz in band 4, the gains there (K_int, K_ictl, K_prop, K_sw), then 24 charge kicks of 0.72 fC into p1 at 2.5 ps steps |
| the ISF | model/isf.py | each kick's phase in the cycle and the phase shift it made, from fitted crossing lines before and after it: h(tau) in rad/C, its mean and mean square |
| device noise | benches/jitter_noise.sp | .noise at the operating point: the current at ictl that the tails copy, the swing reference's equivalent noise at the replica amplifier's output, the bias block's vrefsw, stage 1's own differential noise at the ring's balanced point |
| the pumps | benches/pump_noise.sp | cp_int and cp_prop with up and dn on, at the trim's pc, and their currents |
| the reference | benches/refbuf_noise.sp | refbuf's edge timing noise (each stage's own noise at its node over its slew) |
| the loop | sim/lf.sp, benches/pfd.sp | C_int, rp, C_p; the overlap of up and dn (the pumps conduct into the filter only then) |
| the budget | model/jitter.py | each source to the output's timing through the locked loop, integrated from 10 kHz to 50 MHz |

The equations are in model/jitter.py's docstring (Hajimiri and Lee's ISF, the loop's phase model of
model/loop_design.py) and in sim/jitter_bench.py's (how each source enters). In short: a white current into a
node gives a phase noise of <h^2> S_i / (2 pi f)^2, a slow one <h>^2 S_i / (2 pi f)^2; a source that moves the
ring's frequency by K_x gives K_x^2 S_x / f^2; the loop high-passes what enters at the ring, 1 / (1 + G), and
low-passes the reference, G / (1 + G); the pumps' current noise enters at the filter's nodes.

Tests with known answers (tests/test_jitter.py): a white current through a known ISF in a time-domain phase
integrator gives the closed form within 3 % (its cycle-averaged level) and 10 % (its phase density), a slow tone
is upconverted by the ISF's mean and not its rms, each loop source's transfer follows the loop's state equations
solved at each frequency, and the integral pump's noise is the reference's form over the pump's gain when the
proportional path is off.

## Today's design (baseline)

The whole run of commit e46b08e (`.ci/run` in a clean clone, 2026-12-21, typical, schematic; the bench 30.9
minutes of wall time and 33.1 of CPU, the ring deck 1,762 s of it), and the same figures in a `signoff sim` run of
the bench the same day (26.6 minutes alone): **22.37 ps**, an estimate, against the row's 5. The operating point: 2.0004 GHz at vint 0.6298 V in band 4, ictl 75.08 uA, pc 9
(the trim's rule from K_int), K_int 800.8 MHz/V, K_prop 273.0 MHz/V, I_int 19.97 uA, I_prop 52.01 uA, the
loop's bandwidth 1.90 MHz; K_ictl 24.76 GHz/mA, K_sw 4.05 GHz/V; the ISF's rms 1.18e13 rad/C (0.42 of a 36 fC
charge swing), its mean 7.8e11 rad/C; stage 1's own white noise 9.9 pA/rtHz (differential); the pumps conduct
for 2.17 % of each reference period.

| source | ps rms (estimate) |
|---|---|
| the swing: the bias block's vrefsw (its XR2 8.88, XQ1 5.25, the bandgap mirror's XM1 and XM2 5.07 each, XRso 4.88), the replica amplifier's pair (4.6 each), the replica half stage's tail resistor (4.43) | 19.75 |
| the ring's own stages (their white noise through p1's ISF) | 7.54 |
| the ring's tail mirror (its XRd 5.43) | 6.40 |
| the control current (the V-to-Is, the bias block) | 3.06 |
| the pumps | 1.83 |
| the loop filter's rp | 0.33 |
| refbuf | 0.07 |

The swing reference is the largest source, as the design review of 6243a57 found: the swing sets the ring's
delay as directly as the tail current does (K_sw 4.05 GHz/V on a 0.36 V swing is 0.73 % of frequency for 1 % of
swing), and nothing filters it. The ring's own devices alone are past the row: at 8.6 mW the ring's white noise
through a 1.9 MHz loop leaves 7.5 ps.

## What the estimate leaves out

- The dividers', the pfd's and the samplers' own noise (the pfd's and dividers' timing enters as the reference's
  does, low-passed).
- The stages' tails: at the balanced point their noise is common mode and the differential analysis reads it near
  zero; their slow noise moves each stage's delay (about 5 % of the tail mirror's power by their resistors' and
  junctions' densities, not simulated).
- The stage noise's change over the cycle: the balanced point's noise is taken for the whole cycle.
- The correlation of a bias device that reaches the ring both through ictl and through vrefsw (the bandgap and
  vbcs): each path is counted alone.
- The other corners: the row is at typical.

## What comes next

The ring's bias rework: a filtered swing reference (a corner near 10 kHz, with a start-up bypass so that the ring
still starts in nanoseconds), a quieter replica amplifier, the tails' current and degeneration (the tail mirror's
XRd), and the ring's own noise, whose 7.5 ps needs more current for the same swing or a ring of fewer, faster
stages; each change measured by this bench and the block benches at the three corners.
