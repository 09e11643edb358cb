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
*     - each load is 0.5 kOhm (vdd25 to the tap) over 3.0 kOhm (tap to the latch node). Tracking, the data
*       pair's current makes the only difference between mp and mn; at the rising edge the latch regenerates
*       from it, and holds against the data pair, which stays on but reaches the latch nodes only through
*       the taps.
*     Why taps: the data pair's base-collector charge depends on its collector's voltage. With its collectors
*     on the latch nodes (a first try of this cell, 3.0 kOhm loads) the held state moved them by 0.15 V one
*     way and the other, and the ring ran 0.27% slower with the clock held high than held low (mpd bench's
*     circuit at typical, band 4, vint 0.563 V: 2005.6 against 2011.0 MHz). On the taps the held state moves
*     them by 28 mV. Not chosen: emitter followers between the ring and the master would put the
*     master's data pair 0.85 V lower, at the level of ref2cml's clock, whose pairs would then saturate; a
*     cascode on the data pair with its base at vdd25 saturates the data pair itself (its base is near vdd25).
*   Slave latch: transparent while the clock is high, it passes the master's decision at the rising edge and
*     holds it through the low half, while the master tracks the ring again: sp/sn carry the sample for the
*     whole cycle. Both latches take their clock straight from ref2cml, which delivers it at the level of a
*     clock pair (no follower here).
*   CML to CMOS: a 0.3 rhigh divider of each slave output (70 k / 30 k) puts sp/sn at about 0.7 V with 0.12 V
*     between them, an sg13_lv nmos pair with a pmos mirror load and an rppd tail (about 20 uA) compares them,
*     and two inverters give q. A static level needs a DC path across the supplies; the divider is the only
*     one here, and costs 24 uA a side from vdd25.
*   The slave's load XRs1 is 1% longer than XRs2: the balanced state of the slave is an operating point; the
*     imbalance makes the noiseless operating point lean to q low.
*
* Breakdown (every npn13G2 at or below 1.4 V collector-emitter; the architecture page, decisions of the
*   second revision). XQcm1/XQcm2 took the track current straight into the latch nodes: their collectors sat
*   within 0.1 to 0.5 V of vdd25, their emitters one Vbe below ref2cml's clock (0.8 V below vdd25), so Vce was
*   1.70 V at typical, 1.48 V at slow and 1.84 V at fast (XQcm1)
*   (sampler bench, the cell of the first loop with its tails on npn13G2v, 2026-12-19, transistor schematic).
*   No clock level fits both them and XQcm3 (whose collector is one Vbe below the
*   latch nodes), so XQcm1/XQcm2 now reach mp/mn through cascodes with their bases on vdd25: their
*   collectors sit one Vbe below vdd25 (Vce about the clock's 0.8 V below vdd25 while on; while off their
*   collectors float up by the Vbe of a leakage current, which the figures below include). The cascodes'
*   base-collector is at most 0.5 V forward (the held low node), far from conducting at every corner.
*   Worst Vce of each HBT, its corner and the run (sampler bench, all ten samplers, run 3 from 12 ns on;
*   transistor schematic; (v): an npn13G2v):
*     XQtd (v) 1.61 V fast, XQm1 0.95 V fast, XQm2 0.95 V fast, XQtm (v) 0.88 V slow,
*     XQcm1 1.23 V fast, XQcm2 1.23 V fast, XQk1 0.86 V fast, XQk2 0.85 V fast,
*     XQcm3 1.09 V fast, XQm3 0.85 V fast, XQm4 0.85 V fast, XQts (v) 0.88 V slow,
*     XQcs1 1.10 V fast, XQcs2 1.16 V fast, XQs1 0.90 V fast, XQs2 0.90 V fast,
*     XQs3 0.84 V fast, XQs4 0.84 V fast.
*
* Sizes.
*   Master tails: XQtd (Nx=1) and XQtm (Nx=2) share one emitter rppd of 1.5 units (w=1.5u l=7.42u, 1.33 kOhm),
*     so they split it 1:2 by emitter area: about 55 uA for the data pair, 110 uA for the regeneration.
*     The regeneration current sets the held swing (110 uA on 3.5 kOhm); the data pair, which stays on,
*     works against it only through the 0.5 kOhm taps (28 mV), so the held difference is at least 0.36 V,
*     far above the 0.1 V that switches the cross-coupled pair fully. Half the regeneration current is enough
*     for the data pair, whose only task is the imbalance the latch starts from. One resistor for both tails
*     keeps the cell to two more HBTs and two more resistors than a master with one clocked tail.
*   Loads: rppd w=1u l=1.66u (0.5 kOhm) over w=0.5u l=5.57u (3.0 kOhm): held, the latch nodes stand 0.40
*     to 0.42 V apart (as the slave and the resolve figure of the sampler bench take them) and the taps at
*     most 85 mV below vdd25, so the data pair's collectors stay within 0.1 V of its high base and the
*     cross-coupled pair's base-collector is at most 0.42 V forward, as in a 0.4 V latch (typical, a single
*     sampler on an ideal clock). The held state moves each tap by 28 mV from its tracking level (the latch
*     nodes themselves by about 0.2 V). Tracking, mp - mn is at most 28 mV (the data pair's current on the tap):
*     enough for the latch to regenerate from at a time constant near 10 ps (20 fF on a 2 mS pair).
*   Clock pair: XQcm3 Nx=2 against XQcm1 + XQcm2 (Nx=1 each), so ckp and ckn each see the same junctions
*     (with the slave's clock pair, three units of base a side).
*   Cascodes XQk1/XQk2 Nx=1, as XQcm1/XQcm2 (55 uA each while tracking).
*   Measured (sampler bench, 2026-12-19, transistor schematic): sample_point_ps -38.6 at typical, -23.8 at
*     slow, -40.3 at fast (the decision before the ckp - ckn crossing), rise_fall_ps -0.0, -0.1 and -2.0,
*     aperture_ps 2, 2 and 2, misordered 0, peak_errors 0, unresolved 0, hold_errors 0 at the three; resolve_ns
*     0.16 to 0.48, q_delay_ns 0.50 to 0.99, so the sample is held for the rest of the cycle. The ring-side
*     load: load_q_hold_fc 1.44, 1.63 and 1.25 fC (the first loop's cell 1.44, 1.63 and 1.25 in the same
*     bench), load_step_pct (the input charge per rising data half-cycle with the clock low against high)
*     -0.092, -0.082 and -0.079% (the first loop's cell -0.068, -0.042 and -0.069); the cell with one clocked
*     master tail read 43% at typical. The first loop's cells read sample_point_ps -44.5, -35.5 and -43.6 (its
*     ref2cml had npn13G2 converter tails and faster edges; ref2cml's header).
*     In the mpd bench's circuit with the reference held low against held high, the cell before the cascodes
*     ran the ring at 2014.44 against 2014.28 MHz at typical (band 4, vint 0.563 V), 2043.00 against 2042.84
*     MHz at slow (band 2, vint 0.51 V) and 2025.23 against 2025.08 MHz at fast (band 6, vint 0.59 V): within
*     0.008% (the first loop's mpd bench).
*   With the final bias block (sampler bench measuring once the bias has settled, 2026-12-20, transistor
*     schematic): sample_point_ps -31.1 at typical, rise_fall_ps -0.02, aperture_ps 2, bracketed 1, no
*     misordered, peak, unresolved or hold errors, load_step_pct -0.078%, power_mw 0.78, worst Vce 1.16 V
*     (XQcm1/XQcm2) and 1.51 V (XQtd, npn13G2v); at slow (the bench's version with three transients from the
*     ramp) -28.9 ps, rise_fall_ps -2, aperture_ps 2, bracketed 1, no errors. The figures above are the
*     first loop's bias block's.
*   Divider rhigh w=0.5u l=21.5u (70 kOhm) over l=9.2u (30 kOhm): 4% of the slave's 4 kOhm load.
*   Comparator nmos 1u/0.13u pair, pmos 1u/0.13u mirror, tail rppd w=0.5u l=22u (11 kOhm): about 20 uA, so
*     the pair is switched by the 0.12 V difference; q settles in well under a nanosecond.
*   Inverters 0.5u/1u and 1u/2u: q drives a logic input.
*   Junctions: every MOS single finger, as/ad = w*0.34u, ps/pd = 2*(w+0.34u).
* Power: 2.5 units and the dividers from vdd25, about 0.31 mA; the comparator from vdd12 (the sampler bench's
*   power_mw: 0.78 mW at typical, 0.60 mW at slow, 1.00 mW at fast; the cascodes draw nothing more).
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
*   the taps an/ap sit next to their loads and k1/k2 between XQcm1/XQcm2 and their cascodes (no wire load).
*   The clock route is in ref2cml's load. Plain capacitors Cw*, dropped once the cell is drawn.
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
XQm3  mn mp hm vss npn13G2 Nx=1
XQm4  mp mn hm vss npn13G2 Nx=1
XRa1  vdd25 ap vss rppd w=1u l=1.66u
XRa2  vdd25 an vss rppd w=1u l=1.66u
XRm1  ap mp vss rppd w=0.5u l=5.57u
XRm2  an mn vss rppd w=0.5u l=5.57u
* --- slave latch: transparent while ck is high; sp follows mp
XQts  ts vbcs ets vss npn13G2v Nx=1
XRts  ets vss vss rppd w=1u l=7.42u
XQcs1 es ckp ts vss npn13G2 Nx=1
XQcs2 hs ckn ts vss npn13G2 Nx=1
XQs1  sn mp es vss npn13G2 Nx=1
XQs2  sp mn es vss npn13G2 Nx=1
XQs3  sn sp hs vss npn13G2 Nx=1
XQs4  sp sn hs vss npn13G2 Nx=1
XRs1  vdd25 sp vss rppd w=0.5u l=7.49u
XRs2  vdd25 sn vss rppd w=0.5u l=7.42u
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
