* ring: five differential npn13G2 CML stages in a loop, ten phases 36 degrees apart; the tail current (ictl)
* tunes the frequency, three switched-capacitor band bits set its range
*
* Cells (all three in this file): ring_core (the stages, their tails, loads and bands, and the tail-mirror diode;
*   vpg is its loads' gate line), ring_replica (the replica half stage and its amplifier, which drives vpg) and
*   ring, one of each joined at vpg (ring_replica's vpg and vpgr on the same net). The replica bench breaks the
*   loop between the two at vpg/vpgr; every other deck and the top use ring.
* Ports of ring: ictl | b0 b1 b2 | p0 .. p9 | vrefsw ib_ring | vdd25 vss
*   ictl     : current into the tail-mirror diode, the sum of v2i_int's and v2i_prop's; the node is the diode's
*              base-collector
*   b0 b1 b2 : band bits, 1.2 V CMOS; code = 4*b2 + 2*b1 + b0, code 0 the fastest band, code 7 the slowest
*   p0 .. p9 : the phases, CML, high level at vdd25 (the load's drop is the swing), p(k+1) lagging pk by a
*              tenth of a period and p(k+5) the complement of pk; each pair drives what the top wires to it
* Bias pins: vrefsw (the swing reference, vdd25 less the swing: a gate, no current) and ib_ring (the bias
*   block's 50 uA sink, taken from the diode XMPb).
* Ports of ring_core: ictl b0 b1 b2 p0 .. p9 vpg vdd25 vss; of ring_replica: ictl vpg vpgr vrefsw ib_ring vdd25
*   vss (vpg the amplifier's output, vpgr the replica load's gate).
*
* Topology.
*   Stages: stage k (1..5) is an npn13G2 pair with its bases on (p(k-1), p(k+4)) and its collectors on
*     (p(k+5), pk), on a tail of its own; the fifth stage's outputs are crossed (p0 from p4's pair side),
*     which closes the loop with an odd inversion. Each output's load is an rppd from vdd25 in parallel
*     with an sg13_hv_pmos whose gate is vpg.
*   Tail mirror: ictl flows into a diode-connected npn13G2v (XQd) with 2.0 kOhm of rppd in its emitter; the
*     five tails and the replica's are npn13G2v with their bases on ictl and scaled emitter rppd, so each
*     tail is a fixed multiple of ictl (a ratio of rppd). npn13G2v, not npn13G2: the tails need no speed, and
*     at the fast corner their collector-emitter voltage passes npn13G2's 1.4 V (see Breakdown).
*   Replica bias: a half stage (XQr, its base at vdd25, the high level of a phase) on a tail of 2/7 of a
*     stage's, with a load 7/2 times a stage's (rppd and pmos scaled), drops what a fully switched stage
*     drops. A two-stage amplifier (hv nmos pair, pmos mirror, pmos common-source second stage, Miller
*     capacitor with a series rppd) drives vpg until the replica's output equals vrefsw: the swing is
*     vdd25 - vrefsw whatever ictl, so ictl sets the delay (about C * swing / I) and the frequency.
*   Bands: on every phase, three cap_cmim, each to vss through an sg13_lv_nmos switch whose gate is its band
*     bit: a bit high adds its capacitor to all ten phases. The weights are not binary (see Bands).
*
* Sizes.
*   Tails: seven units of the diode (npn13G2v Nx=4 and Nx=3 in parallel, the card's Nx being 1 to 4) on one
*     rppd w=7u l=7.42u (0.29 kOhm): 7 x ictl. Seven units put 2.0 GHz in band 4 at typical (vint 0.5295 V, the
*     ring bench, Bands). The emitter rppd (about 0.15 V at 74 uA of ictl) sets the mirror ratio and lowers
*     the tails' noise (ictl 74.2 uA at vint 0.6 V, typical: the v2i_noise bench, 2026-12-20).
*   Diode XQd npn13G2v Nx=1, rppd w=1u l=7.42u (2.0 kOhm), the unit of the mirror.
*   Switching pairs npn13G2 Nx=1: the least junction capacitance on the phases; at 0.45 mA and Vce 1 V an
*     Nx=1 npn13G2 has an fT of 285 GHz (typical; an ac run of the kit's model alone, 2026-12-20).
*   Loads: rppd w=1.75u l=7.8u (1.2 kOhm) in parallel with sg13_hv_pmos 10.5u/0.45u (ng=2, the hv minimum
*     length for the least capacitance). The rppd alone would drop more than the swing at the lowest tail
*     current (vint 0.3 V), so the pmos always conducts and the replica holds the swing over vint's whole
*     range (vpg 1.37 to 1.06 V over vint 0.3 to 0.9 V at typical: replica bench, operating points).
*   Replica: tail npn13G2v Nx=2 with rppd w=2u l=7.42u (2/7 of a stage), load rppd w=0.5u l=7.8u (4.2 kOhm)
*     and pmos 3u/0.45u: a stage's load scaled by 7/2.
*   Swing: vdd25 - vrefsw, set by the bias block; 0.40 V by the bias block's design: 0.400 / 0.400 / 0.400 V
*     (typical / slow / fast; the mean over the ring bench's windows, with vbcs at 0.960 / 0.889 / 1.004 V
*     under the top's loads; a copy of the ring bench that saves the ring's nodes, 2026-12-20, schematic).
*   Replica amplifier: pair sg13_hv_nmos 8u/0.45u on a 49 uA tail (XMNt, 2u/1u, copying XMNd, which takes
*     ib_ring's current through the 1:1 pmos mirror XMPb/XMPm, 4u/1u), mirror load 2u/0.45u; second stage
*     XMP3 sg13_hv_pmos 32u/0.45u (ng=8) against XMN2s 16u/1u (ng=4, 8 x XMNd), which drives vpg: the gates
*     of the ten load pmos and the replica's (about 190 fF) and 20 fF of wire. Rz rppd w=1u l=3u (0.8 kOhm)
*     and Cc cap_cmim 12u x 12u (218 fF) from the first stage's output to vpg compensate it: with Cc at
*     7.2u x 7.2u (79 fF) the unity crossing came near the output pole (48.6 / 62.0 / 38.9 degrees of phase
*     margin, typical / slow / fast: the note "Ring: the replica loop's margins"). With 12u, the replica
*     bench (2026-12-20, schematic, this ring; typical / slow / fast, the least of vint 0.3, 0.6 and 0.9 V):
*     phase margin 72.3 / 79.6 / 65.6 deg, gain margin 23.5 / 26.3 / 21.2 dB, unity crossing (highest)
*     69.1 / 39.6 / 103.2 MHz, DC loop gain (least) 45.5 / 37.9 / 49.3 dB, |vrep - vrefsw| at most 0.54 /
*     1.56 / 0.96 mV. The loop is slower than with 7.2u (unity 156 / 96 / 216 MHz before): the replica
*     bench's start from the 1 ns supply ramp had the ring within 1% of its final frequency from 49.8 /
*     more than 59.9 (not ended within its 60 ns) / 39.4 ns, and in the ring bench with a 100 ns first
*     window band 0 at slow, vint 0.3 V, read 2.319 GHz over 55 to 60 ns, 2.464 over 65 to 70, 2.4928 over
*     80 to 85 and 2.4936 over 95 to 100 ns (2026-12-20, schematic): the ring bench's first window
*     therefore settles 100 ns (it settled 60 ns before, which at slow read band 0 4.7% low). After a step of
*     ictl the swing settles more slowly too: the ring bench's proportional point (vint back to v2g, vprop -
*     vcm +0.1 V) read K_prop 317.7 / 388.6 / 255.5 MHz/V after its former 8 ns settle and 304.4 / 337.1 /
*     269.6 MHz/V after 30 ns (copies of the bench, 2026-12-20, schematic), so it settles 30 ns now.
*   Bands: cap_cmim 2.7u, 3.9u and 5.55u square for b0, b1, b2 (11.37, 23.44 and 47.09 fF at
*     typical with their perimeter, 1 : 2.06 : 4.14); switches sg13_lv_nmos 0.75u, 1.58u and 3.17u at 0.13u,
*     ng=2 each, scaled with their capacitors so that every branch has about the same on-resistance time
*     constant (0.99, 0.45 and 0.21 kOhm at typical: 11.2, 10.6 and 10.0 ps), small against the 205 to 960 ps
*     periods. Off, a capacitor hangs on its switch's drain junction and gate overlap: the three branches add
*     0.54, 1.12 and 2.22 fF a phase at typical (3.87 fF; 4.24 fF with the former sizes 2.7u, 3.8u, 5.4u and
*     switches 0.75u and 1.5u at ng=1, 3u at ng=2: ng=2 shares one drain between two fingers; an ac run of the
*     branches alone at 100 MHz, 2026-12-20).
*     Arithmetic. Per phase the bands add X(code) = the sum over the bits of Cb (bit high) or the branch's off
*     capacitance (bit low): 4.2 to 78.2 fF at typical with the former sizes. The period is not quite
*     proportional to C0 + X: the line through the eight codes of the former sizes at typical, T = 272 ps +
*     5.57 ps/fF * X at vint 0.3 V (C0 = 49 fF) and 231 ps + 4.22 ps/fF * X at 0.9 V (C0 = 55 fF), misses code
*     0 by 4.3%, because dT/dX rises from 4.0 ps/fF at code 0 to 6.1 ps/fF at code 7 (0.3 V): a capacitor
*     behind its switch counts for less in the fast bands, where the switch's 10 ps is a larger part of an
*     edge. A cubic in X, with b0's and b1's capacitance weighted by 0.95 to 0.99 (fitted), meets all sixteen
*     band edges of each corner within 0.25% (the ring with these sizes: the ring bench at typical and fast,
*     and at slow the bench with its first window settled 100 ns, 2026-12-20, schematic). An overlap needs
*     T(k, 0.3 V) >= (1 + overlap) * T(k+1, 0.9 V) between codes k and k+1; with three bits the steps of X
*     are b0's at codes 1, 3, 5 and 7, b1 - b0 at 2 and 6 and b2 - b1 - b0 at 4, so b0 sets the first step,
*     where the bands are narrowest (at slow band 0 spans 1.136 and band 1 1.167 times over vint 0.3 to
*     0.9 V, band 7 1.227), and the sum of the steps sets the range. Over sizes in 0.05 um steps (switches
*     scaled, ng=2; fmax at slow at least 2.816 GHz, 2.0 GHz at least 0.1 V inside a band at every corner)
*     the fit's best least overlap, always at slow between bands 0 to 4, is 2.25% with fmin at fast at most
*     1.70 GHz, 2.86% at most 1.75 GHz (2.6u, 3.8u, 5.5u: fmin 1.739 GHz), 3.23% at most 1.80 GHz, 3.71% at
*     most 1.85 GHz, and 4.06% needs fmin at fast 1.895 GHz, past band_low's 1.8 GHz: the band weights alone
*     cannot give 4% at slow, nor 3%, while the lowest band starts under 1.75 GHz at fast. The sizes above
*     (b0 kept, b1 and b2 larger) came from a first fit on the bench's former 60 ns first window, which at
*     slow read the fast bands' bottoms before the start had ended (band 0 4.7% low) and so predicted 5.3%
*     at slow; they keep fmin at fast at its former margin (1.698 against 1.699 GHz) and raise fmax at slow
*     (the smaller drain junctions pay for the larger capacitors' off share); at slow they give 2.46%
*     against 2.19% that the fit gives the former capacitors.
*     Ring bench (benches/ring.sp, signoff sim, 2026-12-20, schematic; typical / slow / fast): fmin (band 7,
*     vint 0.3 V) 1.355 / 1.0461 / 1.6983 GHz; fmax (band 0, 0.9 V) 3.864 / 2.8329 / 4.8819 GHz; band 0 from
*     3.2507 / 2.4939 / 4.0572 GHz at 0.3 V; each band spans 1.189 (band 0) to 1.264 (band 7) times at
*     typical, 1.136 to 1.227 at slow, 1.203 to 1.283 at fast; adjacent overlaps 6.00, 5.75, 8.91, 7.66,
*     12.16, 12.46, 15.09 % at typical, 2.46, 2.50, 6.03, 4.64, 9.30, 9.11, 11.69 % at slow and 6.10, 6.59,
*     9.99, 9.60, 14.00, 14.56, 17.04 % at fast (bands 0/1 to 6/7): the least 5.751 / 2.46 / 6.102 %, under
*     band_overlap's 3% at slow (the note "Ring: band overlap under 3% at the slow corner"); 2.0 GHz in band
*     4 / 2 / 7 at vint 0.5295 / 0.5487 / 0.693 V, K_int there 766.9 / 697.6 / 871.0 MHz/V, K_prop 301.6 /
*     337.1 / 271.1 MHz/V. The bands reach 2.2 GHz down to 0.569 / 0.777 / 0.451 of this schematic's speed
*     (fmax / 2.2 GHz = 1.756 / 1.288 / 2.219), and the lowest band starts 3.0% under 1.75 GHz at fast.
*     The same bench on the sizes 2.6u, 3.8u, 5.5u (switches 0.7u, 1.5u, 3.11u) at slow: least overlap
*     2.962% (bands 1/2), fmin 1.0715 GHz, fmax 2.8388 GHz (2026-12-20, schematic; fast not run, 1.739 GHz
*     predicted for fmin).
*   Junctions: as/ad/ps/pd from the kit's layout rule (ng=1: w*0.34u; ng=2, 4, 8 by the even-ng rule, the
*     inner diffusions 0.38u long).
* Breakdown (worst collector-emitter voltage of each HBT; npn13G2 is to stay below 1.4 V, npn13G2v below its
*   card's vce_max of 2.2 V): the largest over the ring bench's whole run after 2 ns, which
*   holds the start, and in brackets over its windows from 60 ns on (a copy of the bench that saves the
*   HBTs' nodes, 2026-12-20, schematic; typical / slow / fast):
*     switching pairs XQa1..5, XQb1..5 (npn13G2): 1.031 / 0.955 / 1.070 V (1.010 / 0.940 / 1.050 V);
*     replica XQr (npn13G2): 0.692 / 0.606 / 0.747 V (0.661 / 0.577 / 0.709 V);
*     stage tails XQt1a..XQt5b (npn13G2v): 1.905 / 1.813 / 1.990 V (1.527 / 1.466 / 1.614 V);
*     replica tail XQrt (npn13G2v): 1.916 / 1.832 / 1.996 V (1.734 / 1.678 / 1.815 V);
*     diode XQd (npn13G2v, Vce = Vbe): 0.757 / 0.681 / 0.802 V.
*   Every npn13G2 stays under 1.4 V and every npn13G2v under 2.2 V at every corner; the tails' highest
*   values come in the start, before the phases and vpg reach their levels. As npn13G2 the tails sat at
*   1.42 to 1.47 V at fast (the replica bench's operating points) and the replica tail at 1.61 to 1.66 V.
* Power: from vdd25, the five tails (7 x ictl each), the replica (2 x ictl) and the amplifier (about 0.52 mA);
*   ictl itself is the V-to-Is'. The ring bench's power_mw (ring and both V-to-Is from both supplies, at
*   2.0 GHz): 8.18 mW at typical, 6.735 mW at slow, 10.39 mW at fast (the ring bench, Bands).
* Wire loads (estimate, Metal1/Metal2 at 0.1 fF/um): each phase 20 fF: about 150 um of route to the
*   buffers, samplers and dividers it drives (15 fF) and 50 um inside the ring, stage to stage and to the
*   band capacitors (5 fF); vpg 200 um along the ten loads (20 fF); ictl 200 um, the tails' base line and
*   the route from the V-to-Is (20 fF); the tail nodes 20 um (2 fF each): these in ring_core; vrep 30 um to
*   the amplifier (3 fF) and the amplifier's first-stage output 20 um (2 fF), in ring_replica. Plain
*   capacitors Cw*, dropped once the ring is drawn.
.subckt ring_core ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vpg vdd25 vss
*---- tail mirror: ictl into a diode, every tail mirrors it
XQd ictl ictl ed vss npn13G2v Nx=1
XRd ed vss vss rppd w=1u l=7.42u
*---- stage 1: in (p0, p5), out (p1, p6)
XQa1 p6 p0 t1 vss npn13G2 Nx=1
XQb1 p1 p5 t1 vss npn13G2 Nx=1
XQt1a t1 ictl et1 vss npn13G2v Nx=4
XQt1b t1 ictl et1 vss npn13G2v Nx=3
XRt1 et1 vss vss rppd w=7u l=7.42u
XMLp1 p1 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLp1 vdd25 p1 vss rppd w=1.75u l=7.8u
XMLn1 p6 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLn1 vdd25 p6 vss rppd w=1.75u l=7.8u
*---- stage 2: in (p1, p6), out (p2, p7)
XQa2 p7 p1 t2 vss npn13G2 Nx=1
XQb2 p2 p6 t2 vss npn13G2 Nx=1
XQt2a t2 ictl et2 vss npn13G2v Nx=4
XQt2b t2 ictl et2 vss npn13G2v Nx=3
XRt2 et2 vss vss rppd w=7u l=7.42u
XMLp2 p2 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLp2 vdd25 p2 vss rppd w=1.75u l=7.8u
XMLn2 p7 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLn2 vdd25 p7 vss rppd w=1.75u l=7.8u
*---- stage 3: in (p2, p7), out (p3, p8)
XQa3 p8 p2 t3 vss npn13G2 Nx=1
XQb3 p3 p7 t3 vss npn13G2 Nx=1
XQt3a t3 ictl et3 vss npn13G2v Nx=4
XQt3b t3 ictl et3 vss npn13G2v Nx=3
XRt3 et3 vss vss rppd w=7u l=7.42u
XMLp3 p3 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLp3 vdd25 p3 vss rppd w=1.75u l=7.8u
XMLn3 p8 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLn3 vdd25 p8 vss rppd w=1.75u l=7.8u
*---- stage 4: in (p3, p8), out (p4, p9)
XQa4 p9 p3 t4 vss npn13G2 Nx=1
XQb4 p4 p8 t4 vss npn13G2 Nx=1
XQt4a t4 ictl et4 vss npn13G2v Nx=4
XQt4b t4 ictl et4 vss npn13G2v Nx=3
XRt4 et4 vss vss rppd w=7u l=7.42u
XMLp4 p4 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLp4 vdd25 p4 vss rppd w=1.75u l=7.8u
XMLn4 p9 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLn4 vdd25 p9 vss rppd w=1.75u l=7.8u
*---- stage 5: in (p4, p9), out (p5, p0)
XQa5 p0 p4 t5 vss npn13G2 Nx=1
XQb5 p5 p9 t5 vss npn13G2 Nx=1
XQt5a t5 ictl et5 vss npn13G2v Nx=4
XQt5b t5 ictl et5 vss npn13G2v Nx=3
XRt5 et5 vss vss rppd w=7u l=7.42u
XMLp5 p5 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLp5 vdd25 p5 vss rppd w=1.75u l=7.8u
XMLn5 p0 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLn5 vdd25 p0 vss rppd w=1.75u l=7.8u
*---- bands: a cap_cmim through an sg13_lv_nmos switch on every output, one of each bit
XCb0_0 p0 s0_0 cap_cmim w=2.7u l=2.7u
XMS0_0 s0_0 b0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2 as=0.255p ad=0.1425p ps=2.86u pd=1.51u
XCb1_0 p0 s1_0 cap_cmim w=3.9u l=3.9u
XMS1_0 s1_0 b1 vss vss sg13_lv_nmos w=1.58u l=0.13u ng=2 as=0.5372p ad=0.3002p ps=4.52u pd=2.34u
XCb2_0 p0 s2_0 cap_cmim w=5.55u l=5.55u
XMS2_0 s2_0 b2 vss vss sg13_lv_nmos w=3.17u l=0.13u ng=2 as=1.078p ad=0.6023p ps=7.7u pd=3.93u
XCb0_1 p1 s0_1 cap_cmim w=2.7u l=2.7u
XMS0_1 s0_1 b0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2 as=0.255p ad=0.1425p ps=2.86u pd=1.51u
XCb1_1 p1 s1_1 cap_cmim w=3.9u l=3.9u
XMS1_1 s1_1 b1 vss vss sg13_lv_nmos w=1.58u l=0.13u ng=2 as=0.5372p ad=0.3002p ps=4.52u pd=2.34u
XCb2_1 p1 s2_1 cap_cmim w=5.55u l=5.55u
XMS2_1 s2_1 b2 vss vss sg13_lv_nmos w=3.17u l=0.13u ng=2 as=1.078p ad=0.6023p ps=7.7u pd=3.93u
XCb0_2 p2 s0_2 cap_cmim w=2.7u l=2.7u
XMS0_2 s0_2 b0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2 as=0.255p ad=0.1425p ps=2.86u pd=1.51u
XCb1_2 p2 s1_2 cap_cmim w=3.9u l=3.9u
XMS1_2 s1_2 b1 vss vss sg13_lv_nmos w=1.58u l=0.13u ng=2 as=0.5372p ad=0.3002p ps=4.52u pd=2.34u
XCb2_2 p2 s2_2 cap_cmim w=5.55u l=5.55u
XMS2_2 s2_2 b2 vss vss sg13_lv_nmos w=3.17u l=0.13u ng=2 as=1.078p ad=0.6023p ps=7.7u pd=3.93u
XCb0_3 p3 s0_3 cap_cmim w=2.7u l=2.7u
XMS0_3 s0_3 b0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2 as=0.255p ad=0.1425p ps=2.86u pd=1.51u
XCb1_3 p3 s1_3 cap_cmim w=3.9u l=3.9u
XMS1_3 s1_3 b1 vss vss sg13_lv_nmos w=1.58u l=0.13u ng=2 as=0.5372p ad=0.3002p ps=4.52u pd=2.34u
XCb2_3 p3 s2_3 cap_cmim w=5.55u l=5.55u
XMS2_3 s2_3 b2 vss vss sg13_lv_nmos w=3.17u l=0.13u ng=2 as=1.078p ad=0.6023p ps=7.7u pd=3.93u
XCb0_4 p4 s0_4 cap_cmim w=2.7u l=2.7u
XMS0_4 s0_4 b0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2 as=0.255p ad=0.1425p ps=2.86u pd=1.51u
XCb1_4 p4 s1_4 cap_cmim w=3.9u l=3.9u
XMS1_4 s1_4 b1 vss vss sg13_lv_nmos w=1.58u l=0.13u ng=2 as=0.5372p ad=0.3002p ps=4.52u pd=2.34u
XCb2_4 p4 s2_4 cap_cmim w=5.55u l=5.55u
XMS2_4 s2_4 b2 vss vss sg13_lv_nmos w=3.17u l=0.13u ng=2 as=1.078p ad=0.6023p ps=7.7u pd=3.93u
XCb0_5 p5 s0_5 cap_cmim w=2.7u l=2.7u
XMS0_5 s0_5 b0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2 as=0.255p ad=0.1425p ps=2.86u pd=1.51u
XCb1_5 p5 s1_5 cap_cmim w=3.9u l=3.9u
XMS1_5 s1_5 b1 vss vss sg13_lv_nmos w=1.58u l=0.13u ng=2 as=0.5372p ad=0.3002p ps=4.52u pd=2.34u
XCb2_5 p5 s2_5 cap_cmim w=5.55u l=5.55u
XMS2_5 s2_5 b2 vss vss sg13_lv_nmos w=3.17u l=0.13u ng=2 as=1.078p ad=0.6023p ps=7.7u pd=3.93u
XCb0_6 p6 s0_6 cap_cmim w=2.7u l=2.7u
XMS0_6 s0_6 b0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2 as=0.255p ad=0.1425p ps=2.86u pd=1.51u
XCb1_6 p6 s1_6 cap_cmim w=3.9u l=3.9u
XMS1_6 s1_6 b1 vss vss sg13_lv_nmos w=1.58u l=0.13u ng=2 as=0.5372p ad=0.3002p ps=4.52u pd=2.34u
XCb2_6 p6 s2_6 cap_cmim w=5.55u l=5.55u
XMS2_6 s2_6 b2 vss vss sg13_lv_nmos w=3.17u l=0.13u ng=2 as=1.078p ad=0.6023p ps=7.7u pd=3.93u
XCb0_7 p7 s0_7 cap_cmim w=2.7u l=2.7u
XMS0_7 s0_7 b0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2 as=0.255p ad=0.1425p ps=2.86u pd=1.51u
XCb1_7 p7 s1_7 cap_cmim w=3.9u l=3.9u
XMS1_7 s1_7 b1 vss vss sg13_lv_nmos w=1.58u l=0.13u ng=2 as=0.5372p ad=0.3002p ps=4.52u pd=2.34u
XCb2_7 p7 s2_7 cap_cmim w=5.55u l=5.55u
XMS2_7 s2_7 b2 vss vss sg13_lv_nmos w=3.17u l=0.13u ng=2 as=1.078p ad=0.6023p ps=7.7u pd=3.93u
XCb0_8 p8 s0_8 cap_cmim w=2.7u l=2.7u
XMS0_8 s0_8 b0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2 as=0.255p ad=0.1425p ps=2.86u pd=1.51u
XCb1_8 p8 s1_8 cap_cmim w=3.9u l=3.9u
XMS1_8 s1_8 b1 vss vss sg13_lv_nmos w=1.58u l=0.13u ng=2 as=0.5372p ad=0.3002p ps=4.52u pd=2.34u
XCb2_8 p8 s2_8 cap_cmim w=5.55u l=5.55u
XMS2_8 s2_8 b2 vss vss sg13_lv_nmos w=3.17u l=0.13u ng=2 as=1.078p ad=0.6023p ps=7.7u pd=3.93u
XCb0_9 p9 s0_9 cap_cmim w=2.7u l=2.7u
XMS0_9 s0_9 b0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2 as=0.255p ad=0.1425p ps=2.86u pd=1.51u
XCb1_9 p9 s1_9 cap_cmim w=3.9u l=3.9u
XMS1_9 s1_9 b1 vss vss sg13_lv_nmos w=1.58u l=0.13u ng=2 as=0.5372p ad=0.3002p ps=4.52u pd=2.34u
XCb2_9 p9 s2_9 cap_cmim w=5.55u l=5.55u
XMS2_9 s2_9 b2 vss vss sg13_lv_nmos w=3.17u l=0.13u ng=2 as=1.078p ad=0.6023p ps=7.7u pd=3.93u
*---- estimated wire loads
Cwp0 p0 vss 20f
Cwp1 p1 vss 20f
Cwp2 p2 vss 20f
Cwp3 p3 vss 20f
Cwp4 p4 vss 20f
Cwp5 p5 vss 20f
Cwp6 p6 vss 20f
Cwp7 p7 vss 20f
Cwp8 p8 vss 20f
Cwp9 p9 vss 20f
Cwpg vpg vss 20f
Cwic ictl vss 20f
Cwt1 t1 vss 2f
Cwt2 t2 vss 2f
Cwt3 t3 vss 2f
Cwt4 t4 vss 2f
Cwt5 t5 vss 2f
.ends ring_core

.subckt ring_replica ictl vpg vpgr vrefsw ib_ring vdd25 vss
*---- replica half-stage: on-side transistor with its base at the high level, tail and load scaled
XQr vrep vdd25 er vss npn13G2 Nx=1
XQrt er ictl ert vss npn13G2v Nx=2
XRrt ert vss vss rppd w=2u l=7.42u
XRLr vdd25 vrep vss rppd w=0.5u l=7.8u
XMLr vrep vpgr vdd25 vdd25 sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
*---- replica amplifier: bias from ib_ring
XMPb ib_ring ib_ring vdd25 vdd25 sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPm nb ib_ring vdd25 vdd25 sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNd nb nb vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNt ta nb vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2s vpg nb vss vss sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM1 d1 vrep ta vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 d2 vrefsw ta vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP1 d1 d2 vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 d2 d2 vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 vpg d1 vdd25 vdd25 sg13_hv_pmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XRz d1 dz vss rppd w=1u l=3u
XCc dz vpg cap_cmim w=12u l=12u
*---- estimated wire loads
Cwrp vrep vss 3f
Cwd1 d1 vss 2f
.ends ring_replica

.subckt ring ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vrefsw ib_ring vdd25 vss
Xc ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vpg vdd25 vss ring_core
Xrp ictl vpg vpg vrefsw ib_ring vdd25 vss ring_replica
.ends ring
