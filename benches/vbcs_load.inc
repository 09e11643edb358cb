* vbcs_load: the top's load on the bias block's vbcs, for the decks that bias the ring or the pumps from the
* real bias block
*
* The count is the bias bench's (its header: the emitter area of every npn13G2v whose base is on vbcs, block by
* block, times the block's instances in the top): 256 unit areas. Here they stand as 32 tails of npn13G2v Nx=8,
* each over rppd w=8u l=7.42u (the unit tail's density), four groups of eight, collectors at vdd25 - 0.9 V (a
* tail's collector is a pair's common emitter, a Vbe below the high level) from a bench source; the same area
* and density as the bias bench's stand-ins, in fewer instances. Their base currents load vbcs as the top's
* blocks do, and their base noise is the load's own (instance xvl*).
* Nodes: vbcs, and vdd25 for the collectors' source.
.subckt vbcs_tails8 c b
XQ1 c b e1 0 npn13G2v Nx=8
XR1 e1 0 0 rppd w=8u l=7.42u
XQ2 c b e2 0 npn13G2v Nx=8
XR2 e2 0 0 rppd w=8u l=7.42u
XQ3 c b e3 0 npn13G2v Nx=8
XR3 e3 0 0 rppd w=8u l=7.42u
XQ4 c b e4 0 npn13G2v Nx=8
XR4 e4 0 0 rppd w=8u l=7.42u
XQ5 c b e5 0 npn13G2v Nx=8
XR5 e5 0 0 rppd w=8u l=7.42u
XQ6 c b e6 0 npn13G2v Nx=8
XR6 e6 0 0 rppd w=8u l=7.42u
XQ7 c b e7 0 npn13G2v Nx=8
XR7 e7 0 0 rppd w=8u l=7.42u
XQ8 c b e8 0 npn13G2v Nx=8
XR8 e8 0 0 rppd w=8u l=7.42u
.ends vbcs_tails8
Vvlc vvlc 0 {vdd25-0.9}
Xvl1 vvlc vbcs vbcs_tails8
Xvl2 vvlc vbcs vbcs_tails8
Xvl3 vvlc vbcs vbcs_tails8
Xvl4 vvlc vbcs vbcs_tails8
