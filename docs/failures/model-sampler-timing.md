# The loop model's samplers read the ring up to a time step late

**Seen.** With the model's ten samplers (XSPICE d_dff on the reference edge) fed from adc_bridges on the ring's
phases, a 5 us locked run with a 50 ps largest step read 335 of 497 codes unlike the ring's phase at the edge
(floor of ten times its fraction), with 59 bubbles; the same run at a 10 ps step missed 45 (model, stand-in
controller, development parameters, 2026-12-19). The misses lay up to 30 ps from a phase's crossing.

**Cause.** A digital event places no analog time point: the reference (an XSPICE d_source) clocked the flip-flops
at its exact edge, but an adc_bridge sees its input only at the analog time points, so a crossing between the
last point before the edge and the edge was not yet in the sampled code. A listing of the time points around
three edges showed none within 9 to 41 ps of them. The bubbles came from the bridges' hysteresis (0.59 to 0.61
V): pk and p(k+5) cross together, and a sample inside the band saw both high or both low.

**Fix.** The run deck holds a PWL source (Vbrk, into 1 MOhm) with a corner at every reference edge, written with
the reference: its corners are breakpoints, so the bridges read the phases at the edge's own time point, and
the samplers' clock is the reference through a 2 ps buffer (the bridges pass a level on 1 ps after they read
it; the flip-flops' clock-to-q is 2 ps shorter, so q still moves the sampler's 0.7 ns after the edge). The
bridges' thresholds are one level (0.6 V). The phases other than p0/p5 are soft (tanh of the sine, a gain of
1), which the step control passes in large steps, while p0/p5, which clock the divider, stay sharp. The same
5 us run then read every one of its 497 codes as the ring's phase at the edge, with no bubble (model, stand-in
controller, development parameters, 2026-12-19), in 108545 time points against 204775 at a 25 ps step.

A first form of the fix put the corner 3 ps before each edge and left the samplers on the reference itself.
With a phase tone on the reference it stopped the logic's capture run: at one phase of the tone the simulator
took its small step after the corner while the co-simulated logic had already been given the edge's time
("time reversal ... in Icarus Shim VPI", 37 times in 15 us, logic bench case capture, 2026-12-19); a corner at
the edge itself gives the logic no time ahead of the simulator.
