* ring: five differential npn13G2 CML stages in a loop, ten phases 36 degrees apart; the tail current (ictl)
* tunes the frequency, three switched-capacitor band bits set its range
*
* The ring is two cells joined at vpg: ring_core (blocks/ring_core.sp: the five stages, their loads, the tail
* mirror and the bands; the drawn cell) and ring_replica (blocks/ring_replica.sp: the replica half stage and its
* amplifier, which drives the loads' gate line vpg; not drawn yet). This file only wires one of each, with vpg's
* wire load between them; the decks that instantiate the ring include it, and the cells come from the library.
* Each cell's header has its topology and the reasons for its sizes.
* The split changed nothing electrically: the ring bench at typical on the two cells gave every figure and both
*   tables of the one-cell ring of f846087 to their printed digits (signoff sim of each, 2026-12-22, schematic).
*
* Ports: ictl | b0 b1 b2 | p0 .. p9 | vrefsw ib_ring | vdd25 vss
*   ictl     : current into the tail-mirror diode, the sum of v2i_int's and v2i_prop's (74.13 uA at vint
*              0.6 V, vprop = vcm, typical, band 4, with the top's load on vbcs; the operating point below);
*              the node is the diode's base-collector
*   b0 b1 b2 : band bits, 1.2 V CMOS; code = 4*b2 + 2*b1 + b0, code 0 the fastest band, code 7 the slowest
*   p0 .. p9 : the phases, CML, high level at vdd25 (the load's drop is the swing), p(k+1) lagging pk by a
*              tenth of a period and p(k+5) the complement of pk; each pair drives what the top wires to it
* Bias pins: vrefsw (the swing reference, vdd25 less the swing: a gate, no current) and ib_ring (the bias
*   block's 50 uA sink, taken from the diode XMPb in ring_replica).
*
* Topology: ring_core's stages (an npn13G2 pair on a tail of its own each, rppd and sg13_hv_pmos loads whose
*   gates are vpg) on tails that mirror ictl; ring_replica's half stage, on one more tail of that mirror, drops
*   what a fully switched stage drops, and its amplifier drives vpg until the half stage's output equals vrefsw:
*   the swing is vdd25 - vrefsw whatever ictl, so ictl sets the delay (about C * swing / I) and the frequency.
*   The replica's load gate (ring_replica's vpgr) is joined to vpg here.
*
* The operating point that the currents and power here come from: benches/jitter_noise.sp's (the bias block,
*   both V-to-Is and this ring in band 4 at vint 0.6 V, vprop = vcm, the top's vbcs load; the ring at its
*   balanced DC point), `signoff sim` of a command that runs that deck through sim/blocks.py, and an .op of a
*   copy of its run deck with a 0 V meter in each tail's emitter resistor and in the ring's vdd25 (ngspice,
*   1.5 s of CPU); the blocks and deck of commit 0bbd6f7, typical, 2026-12-21, schematic.
* Bands (the whole ring, loaded as in the top; the ring bench with its 10 ps step and its settles of 35 and 16 ns,
*   signoff sim of it at typical, slow and fast and `signoff run signoff/bands.toml` at the crossings of the
*   ranges, 2026-12-23, schematic). At typical band 0 runs 2.856 to 3.429 GHz and band 7 1.278 to 1.610 GHz over
*   vint 0.3 to 0.9 V; adjacent bands differ by 1.09 to 1.15 times at 0.3 V and each band spans 1.20 (band 0) to
*   1.26 (band 7) times.
*     | corner                                  | lowest band starts | highest reaches | least overlap    | 2.0 GHz      |
*     | typical                                 | 1.2775 GHz         | 3.4294 GHz      | 7.372% (1/2)     | b4, 0.750 V  |
*     | slow (ss, 1.14 / 2.375 V, 100 C)        | 1.0026             | 2.6478          | 4.135% (1/2)     | b2, 0.749 V  |
*     | fast (ff, 1.26 / 2.625 V, -20 C)        | 1.5987             | 4.2421          | 9.446% (1/2)     | b6, 0.654 V  |
*     | fast_hot (ff, 1.26 / 2.625 V, 100 C)    | 1.7359             | 4.1097          | 4.995% (3/4)     | b6, 0.505 V  |
*     | fast_hot_split (ff, 1.14 / 2.625, 100 C) | 1.7521             | 4.1085          | 4.860% (3/4)     | b7, 0.706 V  |
*     | fast_hot_low (ff, 1.14 / 2.375, 100 C)  | 1.6103             | 3.8231          | 4.362% (3/4)     | b6, 0.680 V  |
*     | slow_split (ss, 1.26 / 2.375, 100 C)    | 0.9934             | 2.6555          | 4.016% (1/2)     | b2, 0.779 V  |
*     | slow_cold (ss, 1.14 / 2.375, -20 C)     | 1.0196             | 2.9366          | 7.763% (1/2)     | b2, 0.589 V  |
*   (vdd12 / vdd25; lowest band: band 7 at vint 0.3 V; highest: band 0 at 0.9 V). The lowest band's start is
*   highest at fast_hot_split, 2.7% under 1.8 GHz; the least overlap is slow_split's, 4.016%; the least reach is
*   slow's, 2.6478 GHz, so an extracted ring still reaches 2.2 GHz down to 0.831 (slow), 0.642 (typical) and 0.519
*   (fast) of this schematic's speed.
* Power: from vdd25, five tails (2.489 mA, ring_core), the replica's tail (0.143 mA) and the amplifier with
*   ib_ring's diode (0.522 mA, ring_replica): 3.154 mA and 7.885 mW at typical at vint 0.6 V (the operating point
*   above); ictl itself is the V-to-Is'. The ring bench's power_mw (ring and both V-to-Is, at 2.0 GHz; the runs
*   under Bands) is 8.989 mW at typical, 7.376 mW at slow and 10.40 mW at fast.
* Wire loads (estimate, Metal1/Metal2 at 0.1 fF/um): vpg 200 um along the ten loads and to ring_replica (20 fF),
*   a plain capacitor Cwpg between the cells; each cell's own wires are in its file.
.subckt ring ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vrefsw ib_ring vdd25 vss
Xc ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vpg vdd25 vss ring_core
Xrp ictl vpg vpg vrefsw ib_ring vdd25 vss ring_replica
*---- estimated wire load
Cwpg vpg vss 20f
.ends ring
