* mpd_sampler: samples one ring phase at the rising edge of the reference's CML clock; q, a 1.2 V CMOS level,
* holds the sample for the whole reference cycle
*
* Ports: inp inn | ckp ckn | q | vbcs | vdd25 vdd12 vss
*   inp, inn : the ring phase pk and p(k+5), CML, high level near vdd25 (the ring's only load here: one pair)
*   ckp, ckn : the sampling clock from ref2cml, at its level (high about 0.8 V below vdd25, 0.3 V swing)
*   q        : 1.2 V CMOS, high when inp was above inn at the rising edge of ckp - ckn
* Bias pin: vbcs (the CML tail base bias). The cell takes 2.5 unit tails.
*
* Topology.
*   Master latch (npn13G2), built so that the ring's load does not depend on the clock:
*     - the data pair XQm1/XQm2, the ring's only load, sits on a tail of its own (XQtd) that is always on,
*       and its collectors go to taps (an, ap) 0.5 kOhm below vdd25 on the loads, not to the latch nodes;
*     - the regeneration tail XQtm is steered by the clock: ck high, XQcm3 gives it to the cross-coupled pair
*       XQm3/XQm4 on the latch nodes mp/mn (hold); ck low, XQcm1/XQcm2 split it equally into mp and mn
*       (track) through two cascodes (XQk1/XQk2, bases on vdd25), so each load carries the same current in
*       both states and the taps' common mode does not move;
*     - each load is 0.5 kOhm (vdd25 to the tap) over 1.77 kOhm (tap to the latch node). Tracking, the data
*       pair's current makes the only difference between mp and mn; at the rising edge the latch regenerates
*       from it, and holds against the data pair, which stays on but reaches the latch nodes only through
*       the taps;
*     - the cross-coupled pair is degenerated: each emitter reaches hm through 0.33 kOhm (XRe3, XRe4; the
*       section Regeneration below).
*     Why taps: the data pair's base-collector charge depends on its collector's voltage. With its collectors
*     on the latch nodes (a first try of this cell, 3.0 kOhm loads) the held state moved them by 0.15 V one
*     way and the other, and the ring ran 0.27% slower with the clock held high than held low (mpd bench's
*     circuit at typical, band 4, vint 0.563 V: 2005.6 against 2011.0 MHz). On the taps the held state moves
*     them by 28 mV. Not chosen: emitter followers between the ring and the master would put the
*     master's data pair 0.85 V lower, at the level of ref2cml's clock, whose pairs would then saturate; a
*     cascode on the data pair with its base at vdd25 saturates the data pair itself (its base is near vdd25).
*   Slave latch: transparent while the clock is high, it passes the master's decision at the rising edge and
*     holds it through the low half, while the master tracks the ring again: sp/sn carry the sample for the
*     whole cycle. Its cross-coupled pair XQs3/XQs4 is degenerated as the master's (0.5 kOhm, XRe5, XRe6).
*     Both latches take their clock straight from ref2cml, which delivers it at the level of a clock pair
*     (no follower here).
*   CML to CMOS: a 0.3 rhigh divider of each slave output (70 k / 30 k) puts sp/sn at about 0.7 V with about
*     70 mV between them, an sg13_lv nmos pair with a pmos mirror load and an rppd tail (about 20 uA) compares
*     them, and two inverters give q. A static level needs a DC path across the supplies; the divider is the
*     only one here, and costs 24 uA a side from vdd25.
*   The slave's load XRs1 is 1% longer than XRs2: the balanced state of the slave is an operating point; the
*     imbalance makes the noiseless operating point lean to q low.
*
* Levels (every HBT forward-active at every corner). The model's forward-active range (one npn13G2 Nx=1 at a
*   forced emitter current, its collector swept; the failure note "MPD bench: the fast run stopped on a time
*   step at the samplers' clock edge", its section on the output buffer): the collector current stays within
*   0.1% of its forward value up to about 0.30 V of base-collector forward voltage at slow, 0.45 V at typical
*   and 0.55 V at fast. A latch's regenerating pair has its base at the high level and its collector at the
*   low one, so it stands one swing forward; the slave's data pair has its base at the master's high level and
*   its collector at the slave's low one; a cascode with its base on vdd25 stands forward by the depth of the
*   node below it. Before this revision the master held 0.40 V and the slave swung 0.37 V (loads 3.5 and
*   4.0 kOhm): in the mpd bench at fast (commit 0be82fa's cells, 60 to 122 ns; the failure note) the slave's
*   data pair stood 0.49 V forward, the latches' pairs and the cascodes XQk1/XQk2 0.40 to 0.41 V. Now the master
*   holds about 0.27 V and the slave swings about 0.24 V at every corner (the Vbc of their regenerating pairs in
*   the table; loads 2.27 and 2.29 kOhm), and every HBT stays at or below 0.29 V forward at every corner.
*   Worst Vbc (v(b) - v(c), positive: forward) and worst Vce of each HBT at each corner (sampler bench, all
*   ten samplers from 52 ns on, runs 2 and 3; signoff sim signoff/opphase.toml sampler --corner typ, slow,
*   fast, the cell of this revision, 2026-12-21; transistor schematic; (v): an npn13G2v):
*     HBT        Vbc typ  slow  fast    Vce typ  slow  fast | HBT        Vbc typ  slow  fast    Vce typ  slow  fast
*     XQtd (v)  -0.63 -0.65 -0.66    1.51  1.45  1.59 | XQm1       0.07  0.07  0.08    0.91  0.83  0.96
*     XQm2       0.07  0.09  0.07    0.91  0.83  0.96 | XQtm (v)   0.15  0.13  0.12    0.74  0.68  0.82
*     XQcm1     -0.01 -0.09  0.03    1.16  1.18  1.15 | XQcm2     -0.01 -0.09  0.03    1.16  1.18  1.15
*     XQk1       0.28  0.27  0.28    0.79  0.71  0.83 | XQk2       0.28  0.27  0.28    0.79  0.71  0.83
*     XQcm3      0.16  0.09  0.20    1.05  1.07  1.04 | XQm3       0.27  0.27  0.27    0.85  0.78  0.89
*     XQm4       0.27  0.27  0.27    0.85  0.78  0.89 | XQts (v)   0.17  0.15  0.14    0.74  0.68  0.82
*     XQcs1      0.14  0.07  0.18    1.08  1.10  1.06 | XQcs2      0.11  0.05  0.16    1.12  1.14  1.10
*     XQs1       0.28  0.27  0.29    0.84  0.77  0.88 | XQs2       0.28  0.27  0.29    0.84  0.77  0.88
*     XQs3       0.24  0.23  0.24    0.86  0.79  0.90 | XQs4       0.24  0.23  0.24    0.86  0.79  0.90
*
* Regeneration and the bench's time step. At each reference edge the sampler whose phase pair crosses near
*   the edge starts to regenerate from within millivolts of balance, and so does its twin on the same two
*   phases (sampler k and k+5 take pk, p(k+5) either way round). Undegenerated, the master's regeneration time
*   constant at balance was 10.7 ps and the slave's 7.7 ps at fast (one sampler on DC levels of the clock and
*   the data, regrowth of a 0.1 mV imbalance from 1 to 10 mV, 0.02 ps steps, 2026-12-21), against the MPD
*   bench's 10 ps trapezoidal steps: the discretised latch's pivot, 1 - h / (2 tau), was 0.53 and 0.35, and at
*   one edge in a few tens at fast the solver's iteration on the step after the clock crossing swung the two
*   masters' outputs by tenths of a volt and then by volts and diverged, which ended the run (the failure
*   note). The degeneration (0.33 kOhm in the master, 0.5 kOhm in the slave: gm/(1 + gm Re) at 55 uA) sets
*   tau at balance to 24.9 ps (master) and 17.1 ps (slave) at fast, the pivot 0.80 and 0.71, and keeps the
*   pairs linear over a wider difference (Re carries I x Re = 18 and 28 mV). The latches still hold at every
*   corner (no hold or unresolved errors in the sampler bench). The slower regeneration costs resolve time
*   only: resolve_ns 0.38 / 0.49 / 0.18 (typical, slow, fast), against a cycle of 10 ns.
*
* Breakdown (every npn13G2 at or below 1.4 V collector-emitter; the architecture page, decisions of the
*   second revision). XQcm1/XQcm2 took the track current straight into the latch nodes: their collectors sat
*   within 0.1 to 0.5 V of vdd25, their emitters one Vbe below ref2cml's clock (0.8 V below vdd25), so Vce was
*   1.70 V at typical, 1.48 V at slow and 1.84 V at fast (XQcm1)
*   (sampler bench, the cell of the first loop with its tails on npn13G2v, 2026-12-19, transistor schematic).
*   No clock level fits both them and XQcm3 (whose collector is one Vbe below the
*   latch nodes), so XQcm1/XQcm2 now reach mp/mn through cascodes with their bases on vdd25: their
*   collectors sit one Vbe below vdd25 (Vce about the clock's 0.8 V below vdd25 while on; while off their
*   collectors float up by the Vbe of a leakage current, which the figures include). Worst Vce: the table
*   under Levels (npn13G2 1.18 V at most, XQcm1/XQcm2; npn13G2v 1.59 V, XQtd).
*
* Sizes.
*   Master tails: XQtd (Nx=1) and XQtm (Nx=2) share one emitter rppd of 1.5 units (w=1.5u l=7.42u, 1.33 kOhm),
*     so they split it 1:2 by emitter area: about 55 uA for the data pair, 110 uA for the regeneration.
*     The regeneration current sets the held swing (110 uA on 2.27 kOhm); the data pair, which stays on,
*     works against it only through the 0.5 kOhm taps (28 mV), so the held difference is at least 0.2 V,
*     above the 0.1 V and the 18 mV of degeneration that switch the cross-coupled pair fully. Half the
*     regeneration current is enough for the data pair, whose only task is the imbalance the latch starts
*     from. One resistor for both tails keeps the cell to two more HBTs than a master with one clocked tail.
*   Loads: rppd w=1u l=1.66u (0.5 kOhm) over w=0.5u l=3.15u (1.77 kOhm): held, the latch nodes stand about
*     0.27 V apart (0.4 V before this revision); the taps at most 85 mV below vdd25, so the data pair's
*     collectors stay within 0.1 V of its high base. The held state moves each tap by 28 mV from its tracking
*     level. Tracking, mp - mn is at most 28 mV (the data pair's current on the tap), which the latch
*     regenerates from (Regeneration).
*   Degeneration: XRe3/XRe4 rppd w=1.5u l=1.66u (0.33 kOhm), XRe5/XRe6 rppd w=1u l=1.66u (0.5 kOhm), for a
*     tau at balance at fast of at least 1.7 times the MPD bench's step in both latches (tried in the same
*     deck: 0.25 kOhm in the master and 0.38 kOhm in the slave gave 20.9 and 14.7 ps).
*   Clock pair: XQcm3 Nx=2 against XQcm1 + XQcm2 (Nx=1 each), so ckp and ckn each see the same junctions
*     (with the slave's clock pair, three units of base a side).
*   Cascodes XQk1/XQk2 Nx=1, as XQcm1/XQcm2 (55 uA each while tracking).
*   Slave: 1 unit (XQts, rppd w=1u l=7.42u), loads rppd w=0.5u l=4.15u and l=4.11u (2.29 and 2.27 kOhm, 4.0
*     before): it swings about 0.24 V.
*   Divider rhigh w=0.5u l=21.5u (70 kOhm) over l=9.2u (30 kOhm): 2% of the slave's load.
*   Comparator nmos 1u/0.13u pair, pmos 1u/0.13u mirror, tail rppd w=0.5u l=22u (11 kOhm): about 20 uA; with
*     the 70 mV difference its mirror node stands at 0.28 or 1.16 V (fast, one sampler on DC levels of the
*     clock, 2026-12-21), and the inverters give q full swing (q_delay_ns below).
*   Inverters 0.5u/1u and 1u/2u: q drives a logic input.
*   Junctions: every MOS single finger, as/ad = w*0.34u, ps/pd = 2*(w+0.34u).
* Measured (sampler bench, signoff sim, the cell of this revision, 2026-12-21, transistor schematic; typical /
*   slow / fast): sample_point_ps 15.0 / 28.9 / 6.9 (the decision after the ckp - ckn crossing; -31.1 / -29.2 /
*   -30.2 before this revision, whose master lagged its input more and regenerated faster), rise_fall_ps -2.0 /
*   -0.03 / -0.07, aperture_ps 2 at each, bracketed 1, no misordered, peak, unresolved or hold errors,
*   q_delay_ns 0.79 / 1.09 / 0.59 (0.69 / 0.93 / 0.51 before), resolve_ns 0.38 / 0.49 / 0.18, so the sample is
*   held for the rest of the cycle; power_mw 0.79 / 0.68 / 0.94 (0.78 / 0.67 / 0.93 before). The ring-side
*   load (the same bench; the former cell of commit 5b7cd48 in brackets, in the bench of that commit):
*   load_q_hold_fc 1.441 / 1.650 / 1.249 fC (1.439 / 1.647 / 1.248), load_step_pct (the input charge per rising
*   data half-cycle with the clock low against high) -0.100 / -0.160 / -0.059% (-0.078 / -0.080 / -0.068); the
*   cell with one clocked master tail read 43% at typical. The data pair, its tail and its taps are as they
*   were: the ring sees 0.07 to 0.17% more charge, and the track-hold difference moves by 0.08 points at most.
*   Earlier runs: in the mpd bench's circuit with the reference held low against held high, the cell before
*   the cascodes ran the ring at 2014.44 against 2014.28 MHz at typical (band 4, vint 0.563 V), 2043.00
*   against 2042.84 MHz at slow (band 2, vint 0.51 V) and 2025.23 against 2025.08 MHz at fast (band 6, vint
*   0.59 V): within 0.008% (the first loop's mpd bench).
* Power: 2.5 units and the dividers from vdd25, about 0.31 mA; the comparator from vdd12 (power_mw above; the
*   cascodes and the degeneration draw nothing more).
* Known limits (sampler and mpd benches):
*   - The held sample biases the next decision: the slave's data pair hangs on the master's outputs, and the
*     held value sets its collector-base voltages. Arriving at a crossing holding the value from after it, the
*     decision point moved by 4 to 20 ps (measured with the cell with one clocked master tail). An MPD
*     sampler arrives holding the value from before the crossing while the ring's phase moves one way, so the
*     bias is common to all ten samplers.
*   - The ring's load is not exactly constant: the held state still moves the data pair's collectors by
*     28 mV (the taps). The residual is the load_step_pct and ring figures above.
*   - ckp and ckn each carry three units of clock base per sampler; ref2cml is sized for the thirty a side.
* Wire loads (estimate, Metal1 at 0.1 fF/um): latch outputs 20 um (2 fF each), q 50 um to the logic (5 fF);
*   the taps an/ap sit next to their loads, k1/k2 between XQcm1/XQcm2 and their cascodes and the degeneration
*   resistors beside their HBTs (no wire load). The clock route is in ref2cml's load. Plain capacitors Cw*,
*   dropped once the cell is drawn.
.subckt mpd_sampler inp inn ckp ckn q vbcs vdd25 vdd12 vss
* --- master latch: the data pair on a tail of its own, always on; the clock steers the regeneration tail
*     into the latch pair (ck high: hold) or split equally into both loads (ck low: track)
XQtd  td vbcs etm vss npn13G2v Nx=1
XQm1  an inp td vss npn13G2 Nx=1
XQm2  ap inn td vss npn13G2 Nx=1
XQtm  tm vbcs etm vss npn13G2v Nx=2
XRtm  etm vss vss rppd w=1.5u l=7.42u
XQcm1 k1 ckn tm vss npn13G2 Nx=1
XQcm2 k2 ckn tm vss npn13G2 Nx=1
XQk1  mp vdd25 k1 vss npn13G2 Nx=1
XQk2  mn vdd25 k2 vss npn13G2 Nx=1
XQcm3 hm ckp tm vss npn13G2 Nx=2
XQm3  mn mp hm3 vss npn13G2 Nx=1
XQm4  mp mn hm4 vss npn13G2 Nx=1
XRe3  hm3 hm vss rppd w=1.5u l=1.66u
XRe4  hm4 hm vss rppd w=1.5u l=1.66u
XRa1  vdd25 ap vss rppd w=1u l=1.66u
XRa2  vdd25 an vss rppd w=1u l=1.66u
XRm1  ap mp vss rppd w=0.5u l=3.15u
XRm2  an mn vss rppd w=0.5u l=3.15u
* --- slave latch: transparent while ck is high; sp follows mp
XQts  ts vbcs ets vss npn13G2v Nx=1
XRts  ets vss vss rppd w=1u l=7.42u
XQcs1 es ckp ts vss npn13G2 Nx=1
XQcs2 hs ckn ts vss npn13G2 Nx=1
XQs1  sn mp es vss npn13G2 Nx=1
XQs2  sp mn es vss npn13G2 Nx=1
XQs3  sn sp hs3 vss npn13G2 Nx=1
XQs4  sp sn hs4 vss npn13G2 Nx=1
XRe5  hs3 hs vss rppd w=1u l=1.66u
XRe6  hs4 hs vss rppd w=1u l=1.66u
XRs1  vdd25 sp vss rppd w=0.5u l=4.15u
XRs2  vdd25 sn vss rppd w=0.5u l=4.11u
* --- CML to CMOS: dividers, comparator, inverters
XRdp1 sp dp vss rhigh w=0.5u l=21.5u
XRdp2 dp vss vss rhigh w=0.5u l=9.2u
XRdn1 sn dn vss rhigh w=0.5u l=21.5u
XRdn2 dn vss vss rhigh w=0.5u l=9.2u
XMc1  o1 dp cs vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2  o2 dn cs vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc3  o1 o1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc4  o2 o1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRcs  cs vss vss rppd w=0.5u l=22u
XMi1n qb o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p qb o2 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n q qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2p q qb vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- estimated wire loads
Cwm1 mp vss 2f
Cwm2 mn vss 2f
Cws1 sp vss 2f
Cws2 sn vss 2f
Cwq  q vss 5f
.ends mpd_sampler
