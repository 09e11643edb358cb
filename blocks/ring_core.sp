* ring_core: the ring's five differential npn13G2 CML stages in a loop, their loads, the tail mirror and the
* switched-capacitor bands: ten phases 36 degrees apart, the tail current (ictl) tunes the frequency, three band
* bits set its range. The ring's drawn cell: the ring (blocks/ring.sp) is this cell and ring_replica (the replica
* bias loop, which drives vpg; not drawn) joined at vpg, with vpg's wire between them.
*
* Ports: ictl | b0 b1 b2 | p0 .. p9 | vpg | vdd25 vss
*   ictl     : current into the tail-mirror diode, the sum of v2i_int's and v2i_prop's; the node is the diode's
*              base-collector and the tails' base line, which the replica's tail (in ring_replica) shares
*   b0 b1 b2 : band bits, 1.2 V CMOS; code = 4*b2 + 2*b1 + b0, code 0 the fastest band, code 7 the slowest
*   p0 .. p9 : the phases, CML, high level at vdd25 (the load's drop is the swing), p(k+1) lagging pk by a
*              tenth of a period and p(k+5) the complement of pk; each pair drives what the top wires to it
*   vpg      : the loads' gate line (the ten load pmos' gates), driven by ring_replica's amplifier
*
* Topology.
*   Stages: stage k (1..5) is an npn13G2 pair with its bases on (p(k-1), p(k+4)) and its collectors on
*     (p(k+5), pk), on a tail of its own; the fifth stage's outputs are crossed (p0 from p4's pair side),
*     which closes the loop with an odd inversion. Each output's load is an rppd from vdd25 in parallel
*     with an sg13_hv_pmos whose gate is vpg.
*   Tail mirror: ictl flows into a diode-connected npn13G2 (XQd) with 2.0 kOhm of rppd in its emitter; the
*     five tails and the replica's (ring_replica's XQrt) are npn13G2 with their bases on ictl and scaled
*     emitter rppd, so each tail is a fixed multiple of ictl (a ratio of rppd).
*   Bands: on every phase, three cap_cmim in binary weights, each to vss through an sg13_lv_nmos switch
*     whose gate is its band bit: a bit high adds its capacitor to all ten phases. Each capacitor's bottom
*     plate (the switch's drain) also has an rhigh to vss, which holds it at 0 V while the switch is off.
*
* Sizes (the currents: the ring's operating point, blocks/ring.sp's header).
*   Tails: Nx=7 with rppd w=7u l=7.42u (0.29 kOhm), seven units: about 7 x ictl, 497.8 uA (6.71 x ictl) at
*   typical at vint 0.6 V.
*     Seven units put 2.0 GHz in band 4 at vint 0.75 V at typical with the top's loads (the ring bench);
*     each unit more or less moves the frequency by about 13 to 15% (trials at vint 0.6 V, band 4, with
*     5 fF of wire a phase). The emitter rppd (0.142 V at 497.8 uA) sets the mirror ratio and lowers the
*     tails' noise.
*   Diode XQd Nx=1, rppd w=1u l=7.42u (2.0 kOhm), the unit of the mirror.
*   Switching pairs Nx=1: the least junction capacitance on the phases; at 0.45 mA an Nx=1 npn13G2 runs at
*     an fT of about 280 GHz (typical, an ac run of the kit's model at Vce = 1 V).
*   Loads: rppd w=1.75u l=7.8u (1.2 kOhm) in parallel with sg13_hv_pmos 10.5u/0.45u (ng=2, the hv minimum
*     length for the least capacitance). The rppd alone would drop 0.46 V at the lowest tail current
*     (vint 0.3 V), more than the swing, so the pmos always conducts and the replica holds the swing over
*     vint's whole range; the pmos carries 92 uA of a side's 226 uA at the balanced point (typical).
*     ring_replica's half stage copies one of these loads scaled by 7/2.
*   Bands: cap_cmim 2.83u, 3.99u and 5.67u square (12.5, 24.5 and 49.1 fF with their perimeter, 1:2:4 within
*     1.5%) for b0, b1, b2; switches sg13_lv_nmos 0.83u, 1.65u and 3.3u (ng=2) at 0.13u, scaled with their
*     capacitors so that every branch has about the same on-resistance time constant (0.21 kOhm on 49.1 fF,
*     10 ps), small against the 230 to 1010 ps periods. Off, a capacitor hangs on its switch's drain junction
*     and its bottom-plate resistor.
*     The size sets the slowest band's reach. Band 7 (every capacitor in) at vint 0.30 V is the lowest
*     frequency, and it is highest with fast transistors at 100 C, the 2.5 V supply high and the 1.2 V supply
*     low: ictl rises with temperature at the bottom of vint's range on fast silicon (v2i_int's input device in
*     weak inversion at 0.30 V, the bias block's VT ln 5 in ib_v2i), and a lower gate on the switches leaves
*     more of their on-resistance in series with the capacitors. There the capacitors 10% larger than the
*     first sizes (2.7u, 3.8u, 5.4u) put band 7's bottom at 1.752 GHz, 2.7% under the 1.8 GHz the bands must
*     reach down to, where the first sizes put it at 1.862 GHz. Larger capacitors widen every step between
*     bands and so narrow the overlaps (band_overlap's 3%); band 0 has none of them in and keeps its reach.
*     The ring bench's figures at every corner: blocks/ring.sp's header.
*   Bottom-plate resistors: rhigh w=0.5u l=36.8u (100 kOhm) from each bottom plate to vss. Without them an
*     off capacitor's bottom plate floated: a band off from the supply ramp had its plates carried up with
*     the phases to 2.19 V (the switch's drain-source, above the 1.2 V of an sg13_lv_nmos), a band switched
*     off kept them at 0 V, and the drain junction's capacitance differs between the two, so that the ring
*     ran 0.57% (typical) to 1.07% (slow) faster at the same vint in a fixed band than in the ring bench's
*     windows, which reach each band by switching (the note "Ring: the band capacitors' floating bottom
*     plates"). The resistor holds the plate at 0 V in every state, whatever the band's history: the off
*     switch sees no drain-source voltage, and a plate carried up at power-up falls back with R C = 1.3 to
*     5.2 ns (12.5 to 49.1 fF). Its own capacitance (about 1.8 fF at the plate's end, the kit's model) and
*     the junction at 0 V add to each off branch, and the branch takes a conductance of about 10 uS at
*     2 GHz (the phase's load is 0.83 mS): in band 4 at vint 0.574 V the ring ran 3.0% slower than with the
*     plates floating up (a fixed-band run from the ramp, typical, 2026-12-20, schematic). 100 kOhm: a
*     smaller resistor takes more of the phase's current (about 1/R), a larger one adds more capacitance
*     and a slower fall. The bands' frequencies: blocks/ring.sp's header.
*   Junctions: as/ad/ps/pd from the kit's layout rule (ng=1: w*0.34u; ng=2, 4, 8 by the even-ng rule).
* Power: from vdd25, the five tails (2.489 mA at typical at vint 0.6 V, the ring's operating point); ictl
*   itself is the V-to-Is'.
* Wire loads (estimate, Metal1/Metal2 at 0.1 fF/um): each phase 20 fF: about 150 um of route to the
*   buffers, samplers and dividers it drives (15 fF) and 50 um inside the ring, stage to stage and to the
*   band capacitors (5 fF); ictl 200 um, the tails' base line and the route from the V-to-Is (20 fF); the
*   tail nodes 20 um (2 fF each). Plain capacitors Cw*, dropped once the cell is drawn and extracted. vpg's
*   200 um along the ten loads is in the ring's own wire load (blocks/ring.sp), with the route to ring_replica.
.subckt ring_core ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vpg vdd25 vss
*---- tail mirror: ictl into a diode, every tail mirrors it
XQd ictl ictl ed vss npn13G2 Nx=1
XRd ed vss vss rppd w=1u l=7.42u
*---- stage 1: in (p0, p5), out (p1, p6)
XQa1 p6 p0 t1 vss npn13G2 Nx=1
XQb1 p1 p5 t1 vss npn13G2 Nx=1
XQt1 t1 ictl et1 vss npn13G2 Nx=7
XRt1 et1 vss vss rppd w=7u l=7.42u
XMLp1 p1 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLp1 vdd25 p1 vss rppd w=1.75u l=7.8u
XMLn1 p6 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLn1 vdd25 p6 vss rppd w=1.75u l=7.8u
*---- stage 2: in (p1, p6), out (p2, p7)
XQa2 p7 p1 t2 vss npn13G2 Nx=1
XQb2 p2 p6 t2 vss npn13G2 Nx=1
XQt2 t2 ictl et2 vss npn13G2 Nx=7
XRt2 et2 vss vss rppd w=7u l=7.42u
XMLp2 p2 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLp2 vdd25 p2 vss rppd w=1.75u l=7.8u
XMLn2 p7 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLn2 vdd25 p7 vss rppd w=1.75u l=7.8u
*---- stage 3: in (p2, p7), out (p3, p8)
XQa3 p8 p2 t3 vss npn13G2 Nx=1
XQb3 p3 p7 t3 vss npn13G2 Nx=1
XQt3 t3 ictl et3 vss npn13G2 Nx=7
XRt3 et3 vss vss rppd w=7u l=7.42u
XMLp3 p3 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLp3 vdd25 p3 vss rppd w=1.75u l=7.8u
XMLn3 p8 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLn3 vdd25 p8 vss rppd w=1.75u l=7.8u
*---- stage 4: in (p3, p8), out (p4, p9)
XQa4 p9 p3 t4 vss npn13G2 Nx=1
XQb4 p4 p8 t4 vss npn13G2 Nx=1
XQt4 t4 ictl et4 vss npn13G2 Nx=7
XRt4 et4 vss vss rppd w=7u l=7.42u
XMLp4 p4 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLp4 vdd25 p4 vss rppd w=1.75u l=7.8u
XMLn4 p9 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLn4 vdd25 p9 vss rppd w=1.75u l=7.8u
*---- stage 5: in (p4, p9), out (p5, p0)
XQa5 p0 p4 t5 vss npn13G2 Nx=1
XQb5 p5 p9 t5 vss npn13G2 Nx=1
XQt5 t5 ictl et5 vss npn13G2 Nx=7
XRt5 et5 vss vss rppd w=7u l=7.42u
XMLp5 p5 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLp5 vdd25 p5 vss rppd w=1.75u l=7.8u
XMLn5 p0 vpg vdd25 vdd25 sg13_hv_pmos w=10.5u l=0.45u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
XRLn5 vdd25 p0 vss rppd w=1.75u l=7.8u
*---- bands: cap_cmim through an sg13_lv_nmos switch on every output, binary weights; each bottom plate
*     held at 0 V by an rhigh while its switch is off
XCb0_0 p0 s0_0 cap_cmim w=2.83u l=2.83u
XMS0_0 s0_0 b0 vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
XRS0_0 s0_0 vss vss rhigh w=0.5u l=36.8u
XCb1_0 p0 s1_0 cap_cmim w=3.99u l=3.99u
XMS1_0 s1_0 b1 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
XRS1_0 s1_0 vss vss rhigh w=0.5u l=36.8u
XCb2_0 p0 s2_0 cap_cmim w=5.67u l=5.67u
XMS2_0 s2_0 b2 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.627p ps=7.96u pd=4.06u
XRS2_0 s2_0 vss vss rhigh w=0.5u l=36.8u
XCb0_1 p1 s0_1 cap_cmim w=2.83u l=2.83u
XMS0_1 s0_1 b0 vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
XRS0_1 s0_1 vss vss rhigh w=0.5u l=36.8u
XCb1_1 p1 s1_1 cap_cmim w=3.99u l=3.99u
XMS1_1 s1_1 b1 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
XRS1_1 s1_1 vss vss rhigh w=0.5u l=36.8u
XCb2_1 p1 s2_1 cap_cmim w=5.67u l=5.67u
XMS2_1 s2_1 b2 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.627p ps=7.96u pd=4.06u
XRS2_1 s2_1 vss vss rhigh w=0.5u l=36.8u
XCb0_2 p2 s0_2 cap_cmim w=2.83u l=2.83u
XMS0_2 s0_2 b0 vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
XRS0_2 s0_2 vss vss rhigh w=0.5u l=36.8u
XCb1_2 p2 s1_2 cap_cmim w=3.99u l=3.99u
XMS1_2 s1_2 b1 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
XRS1_2 s1_2 vss vss rhigh w=0.5u l=36.8u
XCb2_2 p2 s2_2 cap_cmim w=5.67u l=5.67u
XMS2_2 s2_2 b2 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.627p ps=7.96u pd=4.06u
XRS2_2 s2_2 vss vss rhigh w=0.5u l=36.8u
XCb0_3 p3 s0_3 cap_cmim w=2.83u l=2.83u
XMS0_3 s0_3 b0 vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
XRS0_3 s0_3 vss vss rhigh w=0.5u l=36.8u
XCb1_3 p3 s1_3 cap_cmim w=3.99u l=3.99u
XMS1_3 s1_3 b1 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
XRS1_3 s1_3 vss vss rhigh w=0.5u l=36.8u
XCb2_3 p3 s2_3 cap_cmim w=5.67u l=5.67u
XMS2_3 s2_3 b2 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.627p ps=7.96u pd=4.06u
XRS2_3 s2_3 vss vss rhigh w=0.5u l=36.8u
XCb0_4 p4 s0_4 cap_cmim w=2.83u l=2.83u
XMS0_4 s0_4 b0 vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
XRS0_4 s0_4 vss vss rhigh w=0.5u l=36.8u
XCb1_4 p4 s1_4 cap_cmim w=3.99u l=3.99u
XMS1_4 s1_4 b1 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
XRS1_4 s1_4 vss vss rhigh w=0.5u l=36.8u
XCb2_4 p4 s2_4 cap_cmim w=5.67u l=5.67u
XMS2_4 s2_4 b2 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.627p ps=7.96u pd=4.06u
XRS2_4 s2_4 vss vss rhigh w=0.5u l=36.8u
XCb0_5 p5 s0_5 cap_cmim w=2.83u l=2.83u
XMS0_5 s0_5 b0 vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
XRS0_5 s0_5 vss vss rhigh w=0.5u l=36.8u
XCb1_5 p5 s1_5 cap_cmim w=3.99u l=3.99u
XMS1_5 s1_5 b1 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
XRS1_5 s1_5 vss vss rhigh w=0.5u l=36.8u
XCb2_5 p5 s2_5 cap_cmim w=5.67u l=5.67u
XMS2_5 s2_5 b2 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.627p ps=7.96u pd=4.06u
XRS2_5 s2_5 vss vss rhigh w=0.5u l=36.8u
XCb0_6 p6 s0_6 cap_cmim w=2.83u l=2.83u
XMS0_6 s0_6 b0 vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
XRS0_6 s0_6 vss vss rhigh w=0.5u l=36.8u
XCb1_6 p6 s1_6 cap_cmim w=3.99u l=3.99u
XMS1_6 s1_6 b1 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
XRS1_6 s1_6 vss vss rhigh w=0.5u l=36.8u
XCb2_6 p6 s2_6 cap_cmim w=5.67u l=5.67u
XMS2_6 s2_6 b2 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.627p ps=7.96u pd=4.06u
XRS2_6 s2_6 vss vss rhigh w=0.5u l=36.8u
XCb0_7 p7 s0_7 cap_cmim w=2.83u l=2.83u
XMS0_7 s0_7 b0 vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
XRS0_7 s0_7 vss vss rhigh w=0.5u l=36.8u
XCb1_7 p7 s1_7 cap_cmim w=3.99u l=3.99u
XMS1_7 s1_7 b1 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
XRS1_7 s1_7 vss vss rhigh w=0.5u l=36.8u
XCb2_7 p7 s2_7 cap_cmim w=5.67u l=5.67u
XMS2_7 s2_7 b2 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.627p ps=7.96u pd=4.06u
XRS2_7 s2_7 vss vss rhigh w=0.5u l=36.8u
XCb0_8 p8 s0_8 cap_cmim w=2.83u l=2.83u
XMS0_8 s0_8 b0 vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
XRS0_8 s0_8 vss vss rhigh w=0.5u l=36.8u
XCb1_8 p8 s1_8 cap_cmim w=3.99u l=3.99u
XMS1_8 s1_8 b1 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
XRS1_8 s1_8 vss vss rhigh w=0.5u l=36.8u
XCb2_8 p8 s2_8 cap_cmim w=5.67u l=5.67u
XMS2_8 s2_8 b2 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.627p ps=7.96u pd=4.06u
XRS2_8 s2_8 vss vss rhigh w=0.5u l=36.8u
XCb0_9 p9 s0_9 cap_cmim w=2.83u l=2.83u
XMS0_9 s0_9 b0 vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
XRS0_9 s0_9 vss vss rhigh w=0.5u l=36.8u
XCb1_9 p9 s1_9 cap_cmim w=3.99u l=3.99u
XMS1_9 s1_9 b1 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 as=0.561p ad=0.561p ps=3.98u pd=3.98u
XRS1_9 s1_9 vss vss rhigh w=0.5u l=36.8u
XCb2_9 p9 s2_9 cap_cmim w=5.67u l=5.67u
XMS2_9 s2_9 b2 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.627p ps=7.96u pd=4.06u
XRS2_9 s2_9 vss vss rhigh w=0.5u l=36.8u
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
Cwic ictl vss 20f
Cwt1 t1 vss 2f
Cwt2 t2 vss 2f
Cwt3 t3 vss 2f
Cwt4 t4 vss 2f
Cwt5 t5 vss 2f
.ends ring_core
