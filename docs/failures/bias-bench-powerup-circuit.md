# Bias bench: the power-up circuit beside the stand-in circuit

**Seen.** The first form of the bias bench's power-up measurement (commits 9dfbae8 and dc9118c) put the ring deck's
circuit into benches/bias.sp beside the stand-in circuit, its sources at 0 V until the power-up transient.
1. The first dc sweep stopped on "singular matrix: check node vd12p#branch" (signoff sim of 9dfbae8 at typ,
   2026-12-21, stopped): the power-up circuit's 1.2 V supply had been named vdd12p, the node of the stand-in's
   source for ib_prop's diode voltage, so two voltage sources drove one node.
2. With the node renamed (dc9118c) the stand-in's operating points, taps and two transients took about 5 CPU minutes
   where they had taken about a minute (signoff sim of dc9118c at typ and slow, 729 and 819 s of CPU in all): the
   unpowered circuit's thousand devices were evaluated at every time point of the stand-in's 10.5 us transient.
3. The same runs ended on "&pu_tstop: no such variable" after the power-up transient had written its table: a
   vector made with `let` before a transient belongs to the plot that was current then, and the transient makes a
   new one.

**Fix.** The power-up circuit is the deck's own circuit (so that signoff supplies every cell it instantiates), and
the stand-in circuit is benches/bias_standin.cir, which the control section loads with ngspice's `source` after the
power-up transient; the lines of the run's deck that set the models, temperature, parameters, options and cells are
copied into its header by one shell line (`shell sh -c "grep ... run.sp > standin_header.inc"`: ngspice takes a bare
`>` in a control line as its own redirection). The run's end is a shell variable (`set`). The stand-in's analyses
took about 35 s again (a3605cb, ngspice at typ with a 3 ns power-up), and the whole bench 396 / 442 / 537 s of CPU at
typ / slow / fast (signoff sim of a3605cb, 2026-12-21), nearly all of it the 110 ns power-up transient.
