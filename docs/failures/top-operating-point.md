# Loop run: the top's operating point did not converge

**Seen.** The loop deck at the typical corner with every block as transistors stopped before its first time step:
dynamic and true gmin stepping and source stepping failed, then the transient operating point ended in "timestep
too small" (10 to 15 minutes of CPU each try). Each group of blocks with the ring (pumps and PFD, dividers, output
buffers, reference-to-CML) converged on its own with the others as behavioural stand-ins; all of them together did
not, with `itl1=1000`, 50 gmin and source steps, or `.nodeset` on the PFD.

**Cause.** The top holds dozens of regenerative circuits at balanced points with no input to break the tie: six
CML divider latches clocked by a ring that is itself a balanced DC state, ten samplers' master-slave latches, ten
retimed-enable latches, the PFD's two flip-flops with both inputs low. Their DC solutions are metastable, and the
Newton steps between them diverged. `uic` skipped the problem but then the kit's OSDI devices ignored the initial
conditions (vint started at 0 V, not at its preset).

**Fix.** `benches/loop.sp` ramps both supplies from 0 V over 1 ns, so the operating point at t = 0 is the trivial
one with every supply at zero, and the blocks power up as they would on the chip. The preset voltages are `.ic`
values, held in that operating point and released at t = 0: vint, vcm and vprop, the pumps' replica amplifiers'
outputs (their 1 uA tails and 2 pF would take about a microsecond to slew there), and the PFD's flip-flops in
their idle state. The typical-corner deck then steps from t = 0, and the ring runs from about 2 ns.
