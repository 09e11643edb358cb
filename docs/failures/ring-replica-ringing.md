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

**Fix.** In the ring (`ring_core` and `ring_replica`): the five stage tails npn13G2v (Nx=4 and Nx=3 in parallel
on each tail's rppd), the tail-mirror diode npn13G2v Nx=1, the replica tail npn13G2v Nx=2, and Cc cap_cmim
12u x 12u (218 fF). The replica bench on the ring as committed with them (2026-12-20, schematic, `signoff sim`
of a temporary copy of the configuration with a bench entry for `benches/replica.sp`; typical / slow / fast):

| figure | typical | slow | fast |
|---|---|---|---|
| replica_pm_deg (least of vint 0.3, 0.6, 0.9 V) | 72.3 | 79.6 | 65.6 |
| replica_gm_db | 23.5 | 26.3 | 21.2 |
| replica_ugf_mhz (highest) | 69.1 | 39.6 | 103.2 |
| replica_dc_gain_db (least) | 45.5 | 37.9 | 49.3 |
| replica_swing_err_mv | 0.54 | 1.56 | 0.96 |
| vpg_swing_mv | 1.01 | 96.4 | 2.41 |
| vpg_settle_ns | 49.98 | 60 (the run's end) | 39.21 |
| ring_start_ns | 49.82 | 59.88 | 39.40 |
| ring_final_ghz (band 4, vint 0.6 V) | 2.074 | 1.441 | 2.616 |
| run time (wall, beside three other runs) | 9.2 min | 8.8 min | 11.2 min |

T at 1 kHz is now positive at every corner and vint (phase -0.12 to -0.18 degrees): the loop of its own through
the tails' base current is gone with the tails' avalanche. The phase margin is 60 degrees or more at every
corner. The worst collector-emitter voltages are in the ring's header (Breakdown).

**Open.** (1) The start is later: the ring within 1% of its final frequency from 49.8 ns at typical (41.8 ns
before) and 39.4 ns at fast (36.4); at slow it had not ended within the 60 ns run (vpg still more than 10 mV from
its mean over the last 5 ns and passing it by 96 mV; the ring at 1.441 GHz over 55 to 60 ns, against about 1.58
GHz that the ring bench's band 4 reads at vint 0.6 V), so the slow start's figures are bounds. The ring bench's
first window, read from 60 ns, had therefore read the fast bands' bottoms at slow before the start had ended (band
0 at vint 0.3 V 4.7% low: the note "Ring: band overlap under 3% at the slow corner"); it now settles 100 ns (band
0 at slow within 0.01% of its window's frequency from about 85 ns). The replica bench's own start (60 ns) was not
lengthened.
(2) The slower loop (unity 40 to 103 MHz against 96 to 216 MHz) settles the swing more slowly after a step of
ictl: the ring bench's proportional point (vint back to v2g with vprop - vcm +0.1 V, unlike the gain points'
common +0.05 V steps) read K_prop 317.7 / 388.6 / 255.5 MHz/V (typical / slow / fast) after 8 ns and 304.4 / 337.1
/ 269.6 MHz/V after 30 ns (copies of the bench, 2026-12-20, schematic); the bench now settles it 30 ns and prints
301.6 / 337.1 / 271.1 MHz/V (signoff sim, 2026-12-20). At typical that is 301.6 against the former bench's 240
MHz/V; the loop's design values take 305 MHz/V.
