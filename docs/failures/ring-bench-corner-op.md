# Ring bench: no operating point at the slow and fast corners with the bandgap-referred bias block

**Seen.** With the bias block of commit 3868b1b (a Brokaw reference, a buffered vbcs) the ring bench, which
started each of its seven runs from an operating point with p0 and p5 held 0.1 V apart, converged at typical
and failed at slow and fast: dynamic and true gmin stepping, source stepping and the transient operating point
all failed ("timestep too small", trouble in the bias block's xq1, NaN in the HBTs' self-heating), so those
corners printed no band figure. With `.option rshunt=1e8` (100 MOhm from every node to ground, which let the
buffer bench converge) the operating points failed at all three corners, typical too (ring bench points at
vint 0.3 and 0.9 V, bands 0 and 4, and vint 0.6 V, bands 2 and 6; 2026-12-20, schematic).

**Cause.** The whole circuit (the bias block's reference and start device, both V-to-Is, the ring and some 230
HBTs of the loads, with their latches at balanced points) has no operating point that Newton's method reaches
from its guesses at every corner; the bias block's note on the operating points of the benches around it found
no change to the reference that made this bench converge.

**Fix.** The bench needs no operating point: one transient from a 1 ns ramp of both supplies from 0 V (the
operating point at t = 0 is the trivial one), as the loop bench starts. The preset logic levels and the pumps'
bias sinks rise with the supplies, and a 20 uA, 100 ps current pulse into p0 at 1.5 ns starts the ring. The
first window settles 60 ns (the bias block's unit tail is within 0.5% of its operating point 22 to 31 ns after
the ramp, vbcs settles in 32 to 57 ns); the sixteen band points follow as windows of the same transient (bands
switched by the band bits, vint stepped once from 0.30 to 0.90 V with a 15 ns settle), then the transient stops,
the deck finds the band of 2.0 GHz and its vint v2g, sets the sources of the windows after it (alter of their
pwl) and resumes for the gain points. Each gain point follows the same +0.05 V step of vint with the same 8 ns
settle, so the settling after a step is
common to the points and drops out of the gain (as the note "Ring bench: the gain points taken after steps
of vint were not settled at the slow corner" asks).

**Runs.** `signoff sim` of the ring bench on this ring (2026-12-20, schematic; the ring as its two cells
ring_core and ring_replica, the same circuit), typical / slow / fast: every point timed (ring_failed_points 0)
at all three; fmin 1.3611 / 1.0684 / 1.7023 GHz, fmax 3.7366 / 2.8237 / 4.5951 GHz, least overlap 5.327 / 2.479 /
5.734 % (bands 0 and 1), 2.0 GHz in band 4 / 2 / 7 at vint 0.5618 / 0.5673 / 0.6944 V, K_int there 786.1 / 668.1 /
858.5 MHz/V. 37 / 31 / 56 minutes of CPU (a loaded machine), against 8 to 10 for the form that started from
operating points.

**What is open.** (1) band_overlap misses its 3% at slow (2.479%, bands 0 and 1): a design matter of the band
weights, not of the bench. The former form's 9.18% at typical came from unsettled windows: its run 0 (a run at typical, 2026-12-20
00:19, whose 0.90 V points failed) read band 0 at 0.3 V 2.6% below this bench's settled 3.131 GHz (band 1 2.2%, band 3 1.0% below; band 4, the first window of
its next run, the same), so bands 0 and 1 seemed to overlap more than they do. (2) At slow band 0's frequency
over 50 to 55 ns was 11.2% below window 0's (after 60 ns; 0.006% at typical, 0.009 % at fast): the slow corner
starts late (the replica bench at slow: the ring within 1% of its final frequency from 52 ns, vpg within 10 mV
from 51.9 ns), and a longer first settle there is untested. (3) The run was four to six times longer than the
former form's, because its step was 1/50 of the fastest band's period (4.7 ps at typical, 3.9 ps at fast) over the
whole transient. The bench now steps at most 10 ps, 1/50 of the 2.0 GHz period and the loop run's step: at
typical it read fmin 1.3595 against 1.3611 GHz, fmax 3.7185 against 3.7366 GHz, the least overlap 5.185 against
5.327% and K_int at 2.0 GHz 777.5 against 786.1 MHz/V, and at fast 1.6992 / 4.5767 GHz, 5.523% and 851.1 MHz/V
against 1.7023 / 4.5951 GHz, 5.734% and 858.5 MHz/V (this bench, 2026-12-20, schematic), in 25 and 32 minutes of
wall time against 44 and 63 on a machine as loaded. The model bench runs it among its block benches on three
cores.
