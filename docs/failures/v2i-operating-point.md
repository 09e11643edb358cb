# V-to-I bench: no operating point with the reworked blocks

**Seen.** The v2i bench's circuit (bias, both V-to-Is, the ring's band 0) with the first reworked V-to-Is
(typical, schematic, 2026-12-19): "gmin stepping failed, source stepping failed, Transient op failed", while
each reworked block with the other one of the first loop converged, and a .nodeset on three nodes made it
converge.

**Cause.** The ring at its balanced point and the V-to-Is' new high-impedance nodes (the buffered mirror's
drain, the filter and timer nodes) left Newton without a path from the initial guess; the circuit itself has
one operating point (it converges from a nodeset, and every variant converged with the fix below).

**Fix.** rshunt=1e12 in the v2i and v2i_noise decks, as the ring bench has: 1e12 Ohm from every node to ground
(4kT/R = 1.7e-32 A^2/Hz, nothing in .noise). Every later variant converged at all three corners.
