# Bias: the operating points of the benches around it failed

**Seen.** The benches that compute an operating point with the bias block in them (v2i, pump, buf, div2,
cml2cmos, ring), run as their netlists stand with only their first transient's operating point asked for
(2026-12-19, schematic, the three corners each), converged with the first bias block at every corner. With the
first cut of the present block (a Brokaw reference, a beta helper on vbcs, the 16-tap ladder with a static
NAND/NOR decoder) 4 to 6 of the 18 failed (gmin and source stepping, then the transient operating point:
timestep too small, NaN in every node). The first block with only the new ladder and decoder failed 3 of 18 (buf
at slow, ring at slow and fast).

**Cause.** Two, found by changing one thing at a time. (1) The static decoder's series nodes (between the two
nmos of a NAND, the pmos of a NOR) float when both devices are off; with force low most of them do. A decoder of
pass-gate ANDs, in which every node is driven at all times, made the first block pass all 18 again. (2) The
self-biased reference: with the pmos that copy its current undegenerated, a solver's iterate with k2 far from
its value put milliamperes into vbcs and the tails of the other blocks; degenerating Mo and Mc by 0.2 V raised
the count from 10 to 15 of 18. No change to the reference made the ring bench converge: with every variant tried
(nodesets in the block or the bench, the start device, the swing reference from a divider, Q1 and Q2 without
self-heating, KLU or not) its operating point failed at some corners.

**Fix, and what is open.** The block has the pass-gate decoder and the degenerated copies. With the final block
14 of the 18 converge: buf and cml2cmos fail at slow, and converge there with `.option rshunt=1e9` (1 GOhm
from every node to ground); the ring bench fails at slow and fast, with rshunt 1e12 or 1e9, and at typical it
converges. The benches that start from the supplies' ramp with uic (loop, mpd, sampler, ref2cml) do not compute
an operating point; the bias bench's own operating points come from dc sweeps of its load, each point from the
one before, and its start from the ramp.
