# Ring: the replica loop's margins

**Seen.** In the first loop the ring's replica loop (the half stage and its two-stage
amplifier, which hold the swing at vdd25 - vrefsw) had 40 to 42 degrees of phase margin and 11 dB of gain
margin at fast, 25 to 31 dB of loop gain at slow, and vpg swung 0.6 V after a 1 ns supply ramp. The replica
bench (the loop broken at the amplifier's output, vpg with the ten load gates, against the replica load's gate
vpgr; 2026-12-20, schematic, the present ring as its two cells ring_core and ring_replica, with the
bandgap-referred bias block), typical / slow / fast:

| figure | typical | slow | fast |
|---|---|---|---|
| replica_pm_deg (least of vint 0.3, 0.6, 0.9 V) | 48.6 | 62.0 | 38.9 |
| replica_gm_db | 15.4 | 18.6 | 13.0 |
| replica_ugf_mhz (highest) | 155.7 | 96.0 | 215.5 |
| replica_dc_gain_db (least) | 42.6 | 47.7 | 38.8 |
| replica_swing_err_mv | 0.58 | 1.38 | 0.98 |
| vpg_swing_mv | 1.29 | 0.28 | 0.79 |
| vpg_settle_ns | 41.7 | 51.9 | 36.5 |
| ring_start_ns | 41.8 | 52.0 | 36.4 |
| ring_final_ghz (band 4, vint 0.6 V) | 2.042 | 1.593 | 2.561 |
| run time (a loaded machine, wall) | 22.3 min | 16.9 min | 23.5 min |

After the supply ramp vpg no longer swings: it passes its final value by at most 1.3 mV, and the start is set
by the bias block's (the ring within 1% of its final frequency from 41.8 ns at typical, 52.0 at slow and 36.4 at fast,
vpg and the replica's error settled about as late), not by the replica loop.

The return ratio T = -v(vpg)/v(vpgr) has a phase of 180 degrees at 1 kHz at typical and fast (every vint) and at
slow at vint 0.3 and 0.6 V: T is negative at low frequencies. At slow, vint 0.6 V (an ac run of the same circuit,
0.01 Hz to 100 GHz) its phase rises from 180 degrees at 1 kHz to 267 degrees near 4 MHz while its magnitude falls
from 63.6 dB: an open-loop pole in the right half plane. The closed loop is stable (T's locus encircles -1 once,
counter-clockwise), and the margins above are read against -1 as usual: the phase's distance from 180 degrees at
the unity crossing, and the gain's distance from 1 where the phase crosses 180 degrees; below that the loop
would stand a gain 63.6 dB lower.

**Cause.** (1) The margins: Cc (cap_cmim 7.2u x 7.2u, 79 fF) is small against the second stage's load (the eleven
load gates and the wire on vpg, about 210 fF): the unity crossing (156 to 216 MHz at typical and fast) comes
near the output pole. (2) The sign of T at low frequencies: with the replica's gate held, the amplifier and the
ring core form a loop of their own: vpg sets the ten loads, hence the phases' level and the stage tails'
collector voltage, and the npn13G2 tails at 1.42 to 1.47 V collector-emitter (fast, operating point) are near
BVCEO, where avalanche lowers the base current as Vce rises; that base current loads ictl, which is also the
replica tail's base, so vrep and the amplifier's output follow. With the tails as npn13G2v (below) T at 1 kHz is
positive (phase 0, 49.3 to 50.3 dB at fast).

**Tried** (in a copy of the ring's cells, the replica bench's operating points and ac runs only, 2026-12-20,
schematic; PM deg / GM dB / ugf MHz):
- Cc 10u x 10u: fast 60.1 / 18.1 / 137.
- Cc 12u x 12u: fast 69.7 / 21.2 / 99.6, typical 75.2 / 23.5 / 66.4, slow 80.7 / 26.3 / 38.3.
- Cc 14u x 14u: fast 75.7 / 23.8 / 74.4.
- Rz 2.0 kOhm (rppd l=7.5u) with Cc 7.2u: fast 42.5 / 14.8 / 220.
- The five stage tails as npn13G2v (Nx=4 and Nx=3 in parallel on each tail's rppd, within the card's Nx = 1 to
  4), the tail-mirror diode npn13G2v Nx=1 and the replica tail npn13G2v Nx=2, Cc 7.2u: fast 35.0 / 13.2 / 209,
  DC loop gain 49.3 dB with phase 0 at 1 kHz.
- The same tails with Cc 12u x 12u: fast 65.6 / 21.2 / 103, typical 72.3 / 23.5 / 69.1, slow 79.6 / 26.3 / 39.6;
  least DC loop gain 49.3 / 45.5 / 37.9 dB (fast / typical / slow). Collector-emitter voltage at the operating
  point at fast: the stage tails 1.43 to 1.47 V, the replica tail 1.61 to 1.66 V (vint 0.9 to 0.3 V), within
  npn13G2v's 2.2 V and above npn13G2's 1.4 V.

**Open.** Neither change is in the ring: the ring bench (31 to 56 minutes of CPU a corner) and the replica
bench's start were not run on them at the three corners. The slower loop (ugf 40 to 103 MHz with Cc 12u) also
slows the swing's settling after a step of ictl, which the ring bench's gain points and the loop's dynamics see.
