# cp_prop: its replica loop rings for hundreds of ns after the start, and vcm and the ring with it

**Seen.** The loop bench's deck circuit from the supply ramp with the divider held and the reference off, vprop - vcm
zeroed at 60 ns as the pieces do, to 230 ns (a copy of `benches/loop.sp`'s circuit and start, not in the project, at
each corner's pre-stage band, pc and vint: band 4, pc 9 at typical; 2026-12-22, schematic): the ring's offset from
vint alone (the least-squares period of p0 - p5's crossings over 10 ns windows, less K_prop times vprop - vcm) moved
by up to +-60 ppm from one window to the next to the run's end, and vcm carried a sine of about 1.25 mV at 40 MHz
(typical; 1.28 mV at 32 MHz at slow; fast: some 50 MHz, the ring's windows +-60 ppm at 120 ns and +-35 ppm at 210 ns).
The same corner's run with more nodes saved (typical, to 160 ns): cp_prop's replica node r swung 357 mV peak to
peak at 35 MHz, its vbn 12 mV; cp_int's vbn, vint, vbcs and vrefsw did not move (under 0.04 mV). In the pre-stage's
pump deck (the pfd and both pumps driven as the top drives them, from its operating point) vcm's mean over each
10 ns cycle held within 20 uV.

**Cause.** cp_prop's replica (a 4 uA source and a sink unit in series, each under its cascode) meets at r, a node of
two cascoded outputs and 2 fF of wire; A2 compares r with vcm and sets vbn on its 2 pF. The loop has two slow nodes
(r and vbn) and rings when the start throws it far off its operating point; from its operating point (the pump
deck) it does not. With vbn the pump's sinks swing, and while the pfd is idle both the sources and the sinks steer
into vcm, so the sinks' swing (a few uA) goes into vcm's 2 kOhm and 10 pF; the ring follows vcm at some 40 ppm a mV
(v2i_prop's common mode, with vprop riding on vcm through cp).

**Effect.** On the loop bench: a ring timed over an 18 ns window read up to some 30 ppm off its mean; its pieces
now time it over 30 ns, about one period of the ringing, which averages it to some 10 ppm (sim/loop_run.py,
T_RING0). On the IP: a frequency modulation of the ring of up to 60 ppm at 32 to 50 MHz, far above the loop's 2 MHz
bandwidth, about +-0.25 ps of phase, while it lasts after a start.

**Open.** The replica loop's damping (a compensation of A2, or a capacitor on r) is the block's to design and its
start to bench: not done here.
