# Ring bench: the gain points taken after steps of vint were not settled at the slow corner

**Seen.** The first form of the bench took the band of 2.0 GHz in one run, stepping vint and vprop - vcm from
window to window (settles of 3 to 5 ns). At the slow corner its points in band 2 made a kinked curve: 1.787 GHz
at 0.30 V, 1.969 at 0.458 V, 2.030 at 0.558 V and 2.401 at 0.90 V, a gain of 0.61 GHz/V between the two middle
points against 1.02 GHz/V over the band.

**Cause.** After a step of ictl the ring's frequency follows the replica loop, which at the slow corner had not
settled within the windows' settles: the point after a rising step read low and the point after a falling step
read high, so the slope between them came out low.

**Fix.** The points of the band of 2.0 GHz are now three runs, (v2g - 0.05 V, vprop = vcm), (v2g + 0.05 V,
vprop = vcm) and (v2g, vprop - vcm = +0.1 V), each from its own operating point with the same 4 ns settle, so that
what is left of the settling is common to them and drops out of the gains. At the slow corner the gain at the
crossing is then 1.02 GHz/V, the band's mean over 0.3 to 0.9 V 1.02 GHz/V. The band end points stay in runs
that change only the band bits (the swing does not move with the band capacitors, and a band switch settles
within a period).
