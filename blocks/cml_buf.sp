* cml_buf: output buffer of one ring phase, with an enable retimed by that phase (whole pulses only)
*
* Ports: inp inn | en | outp outn | vbcs | vdd25 vdd12 vss
*   inp, inn   : the ring phase pk and its complement p(k+5), CML, high level near vdd25, about 0.4 V
*   en         : 1.2 V CMOS enable from the logic, changed at any time
*   outp, outn : CML clock to the lane, high level near vdd25, about 0.4 V single-ended; outp in phase
*                with inp while enabled; held with outp low and outn high while disabled
* Bias pin: vbcs (the CML tail base bias). The cell takes 13 unit tails.
*
* Topology.
*   Input: two emitter followers (the ring's only load, one npn13G2 pair) give the phase one Vbe down
*     (aip, ain), the level at which it can clock a latch or drive the lower pair of a series gate. Their
*     collectors share a node ci 0.15 V below vdd25 (a collector drop, decoupled to vdd25).
*   Enable to CML: en and its inverse switch two unit tails (an sg13_lv_nmos in each tail's emitter leg,
*     where it sees less than 0.6 V) under two 2.8 kOhm rppd loads through npn13G2 cascodes (base on vt):
*     e_p, e_n, a CML pair at vt level.
*   vt: the enable stage's and both latches' loads hang from vt, 0.12 V below vdd25 (XRt, below), so that
*     q's high level, and the base of the output cascode, stand below the output's high level (Levels).
*   Retiming: a CML master-slave flip-flop clocked by the phase. The master is transparent while the
*     phase is high, the slave while it is low, so q (qp, qn) changes only just after a falling edge of
*     the phase, and is settled through the next high half.
*   Output: a series-gated AND of the phase (lower pair) and q (upper pair) on one 6-unit tail, loaded by
*     rppd. While the phase is low its current goes through a cascode (XQd, base on vt, the high level
*     of q) to outp, whatever q is, so q changes while the output does not move: the first pulse after en
*     rises and the last before it falls are whole. While q is low the current goes to outp in both
*     halves (held state). Both paths of the phase go through two transistors (the cascode matches the
*     upper pair), so rising and falling output edges see the same stack and the duty cycle holds.
*   The output stage is the gate itself: no further buffer, so the gate's load is the lane's.
*
* Levels (every HBT forward-active at every corner). The model's forward-active range, from one npn13G2 Nx=1
*   at a forced emitter current of 100 uA to 1.3 mA, base at 0 V, collector swept (ngspice dc with the kit's
*   corner models, 2026-12-21; the failure note "MPD bench: the fast run stopped on a time step at the samplers'
*   clock edge", its section on the output buffer): its collector current stays within 0.1% of its forward
*   value up to about 0.30 V of base-collector forward voltage at slow (100 C; 0.40 V costs 1.2 to 2.3% of it,
*   0.45 V 4 to 10%), 0.45 V at typical and 0.55 V at fast; an npn13G2v the same. Every HBT of the cell stays
*   at or below 0.31 V forward at every corner (the table below).
*   The output's low level is 0.4 V below its high level, vdd25; a base at vdd25 on the gate's top level
*   stands 0.4 V forward whenever its side carries the current. Before vt (the cell of commit 845746d, the
*   same bench, 2026-12-21, slow and fast) XQd and XQu1/XQu2 stood 0.39 to 0.42 V forward, the latches'
*   pairs (their collectors one 0.4 V swing below their bases' high level) 0.43 to 0.46 V, the enable
*   cascodes (base on vdd25) 0.38 V. In the output gate the forward voltages of the top level, the lower
*   pair and the tail add up to a sum that the supply, the output's swing, three Vbe and the tail's 0.2 V
*   set (about 0.8 V at fast, less at slow); vt shares it between the top level (0.4 V less vt's drop) and
*   the lower and clock pairs (their collectors one Vbe below vt): with 0.12 V both stand at 0.31 V or
*   less; with 0.2 V (a development run) the top level stood at 0.21 V and the lower and clock pairs at
*   up to 0.38 V (XQcm1 at fast, XQa1 and XQcs1 0.37 V at slow). The tails take the rest (0.21 V at most).
*   Worst Vbc (v(b) - v(c), positive: forward) and worst Vce of each HBT at each corner (buf bench, the
*   operating point and all toggle runs, every HBT; signoff sim signoff/opphase.toml buf --corner typ, slow,
*   fast; the cell of commit f8108da in the bench without rshunt, 2026-12-21; transistor schematic; (v): an
*   npn13G2v). With the bench's former 100 MOhm shunt every figure was within 0.02 V of these but XQe1's Vce,
*   then 1.53 / 1.51 / 1.59 V (its emitter floats while its tail is off, and the shunt moved it):
*     HBT        Vbc typ  slow  fast    Vce typ  slow  fast | HBT        Vbc typ  slow  fast    Vce typ  slow  fast
*     XQi1       0.18  0.18  0.18    1.09  0.99  1.14 | XQi2       0.18  0.18  0.17    1.09  1.00  1.14
*     XQsi1 (v) -0.30 -0.34 -0.33    1.53  1.47  1.61 | XQsi2 (v) -0.30 -0.34 -0.33    1.53  1.47  1.61
*     XQk1       0.28  0.28  0.28    0.77  0.69  0.81 | XQk2       0.28  0.28  0.28    0.76  0.69  0.81
*     XQe1  (v) -0.62 -0.64 -0.66    1.74  1.74  1.78 | XQe2  (v) -0.62 -0.64 -0.66    1.51  1.47  1.58
*     XQtm  (v)  0.14  0.05  0.15    0.74  0.75  0.78 | XQcm1      0.29  0.28  0.30    0.90  0.84  0.94
*     XQcm2      0.24  0.25  0.24    0.90  0.83  0.94 | XQm1       0.28  0.28  0.28    0.99  0.91  1.04
*     XQm2       0.28  0.28  0.28    0.90  0.82  0.95 | XQm3       0.28  0.27  0.28    0.80  0.73  0.84
*     XQm4       0.29  0.28  0.29    0.80  0.73  0.84 | XQts  (v)  0.18  0.10  0.18    0.70  0.71  0.75
*     XQcs1      0.27  0.29  0.26    0.90  0.83  0.95 | XQcs2      0.18  0.20  0.26    0.89  0.82  0.93
*     XQs1       0.30  0.30  0.29    0.95  0.88  0.96 | XQs2       0.31  0.30  0.30    0.95  0.89  0.99
*     XQs3       0.29  0.29  0.29    0.84  0.78  0.87 | XQs4       0.28  0.28  0.28    0.84  0.78  0.87
*     XQto1 (v)  0.20  0.12  0.20    0.67  0.67  0.72 | XQto2 (v)  0.20  0.12  0.20    0.67  0.67  0.72
*     XQa1       0.21  0.24  0.28    0.94  0.87  0.97 | XQa2       0.21  0.22  0.19    0.92  0.86  0.96
*     XQu1       0.27  0.27  0.28    1.03  0.97  1.06 | XQu2       0.29  0.29  0.28    0.98  0.92  1.01
*     XQd        0.28  0.28  0.28    0.94  0.88  0.98
*
* Breakdown (every npn13G2 at or below 1.4 V collector-emitter; the architecture page, decisions of the
* second revision). Each fix, with the buf bench's figure at the fast corner before it (the cell of the first
* loop with its tails on npn13G2v; 2026-12-19, transistor schematic):
*   - Input followers: Vce = (vdd25 - inp) + Vbe, 1.36 V with the bench's 0.4 V input, 1.4 V at the 0.45 V
*     the architecture page allows. XRci (rppd 0.75 kOhm) drops their collectors by 0.15 V (the two
*     followers' 200 uA); XCci (cap_cmim 300 fF to vdd25) holds ci while one follower charges its output
*     at an edge (with 100 fF the inn input's load rose 6% at fast, with 300 fF 2.5%).
*   - Clock and lower pairs (XQcm1/2, XQcs1/2, XQa1/2): the off side's upper emitter node (emm or hmm, ess or
*     hss, ua or ub) floated up towards its base less the Vbe of a leakage current, 0.45 V above its level
*     when on: 1.42 V (XQcm2), 1.45 V (XQcs1), 1.43 V (XQa2). An rhigh between the two upper emitter nodes of
*     each stage (XRbm, XRbs, XRbo) gives the off side a bleed of a few per cent of the tail, limited by
*     itself (its voltage is the difference of the two Vbe): the node then stands about 0.1 V above its on
*     level. Master 20 kOhm (w=0.5u l=6.1u), slave 10 kOhm (l=3.05u), output 40 kOhm (l=12.2u): the output's
*     bleed flows through XQd or the upper pair into a load, and 10 kOhm there cost 13 mV of swing (typical),
*     40 kOhm 4 mV.
*   - Enable tails: off, the tail's emitter floats and its collector sits at vdd25; at each turn-on the
*     current started with the collector still there: 2.41 V on an npn13G2v, whose model's vce_max is 2.2 V.
*     The cascodes XQk1/XQk2 hold the tails' collectors one Vbe below vt.
*   - npn13G2v is modelled for Nx = 1 to 4 (the kit's model file): the 6-unit output tail is two Nx=3 tails.
*   Worst Vce of each HBT: the table under Levels (npn13G2 1.14 V at most, npn13G2v 1.78 V, XQe1 at fast).
*
* Sizes.
*   Input followers: 1 unit each (Nx=1 sink, rppd 2.0 kOhm): each drives three bases (master and slave
*     clock pairs, the gate's lower pair), about 30 fF; 2 units each gave the same pulses and swing in
*     the buf bench (within 0.2% and 4 mV) for 0.5 mW more.
*   Enable tails: 1 unit (rppd 1.9 kOhm plus the switch, sg13_lv_nmos 2u, 0.35 kOhm at a 1.2 V gate at
*     typical, so about 90 uA); loads rppd 2.8 kOhm (w=1u l=10.5u): e swings about 0.25 V, which steers
*     the master's data pair fully (tanh(0.25 V / 2 Vt) is 0.999 at 100 C). Only the active side draws.
*     Cascodes Nx=1 (90 uA).
*   Master latch: 1 unit, loads 2.5 kOhm (w=1u l=9.28u; 0.25 V): it drives only the slave's data pair and
*     has half a period to track en, which moves once per toggle.
*   Slave latch: 3 units, loads 0.83 kOhm (rppd w=1.5u l=4.64u; 0.25 V): q drives the 6-unit upper pair and
*     must settle in the low half after the falling edge. With 2 units (then 2.0 kOhm, a 0.4 V swing) the
*     first pulse after each enable was 47.4% of the period at 3 GHz at the slow corner (q still moving at
*     the next rising edge); with 3 units it was 48.53% (2026-12-19), and with the 0.25 V swing it is
*     48.53% (the buf bench's min_pulse_pct at slow, the run of the table), the steady pulses 50%.
*   The latches' and the enable stage's swing, 0.25 V (0.4 V before vt): a latch's regenerating pair has
*     its base at the high level and its collector at the low one, so it stands one swing forward; 0.25 V
*     keeps it in the forward-active range at slow (Levels). Its loop gain at the balance point,
*     0.25 V / 2 Vt, is 3.9 at 100 C.
*   vt: XRt rppd w=4u l=3.64u (0.25 kOhm) carries the five units of the enable stage (the active side),
*     the master and the slave, about 490 uA at typical: 0.12 V, a ratio of rppd at every corner. XCt
*     (cap_cmim 300 fF to vdd25) holds vt while the enable current moves from one tail to the other and
*     the cascode's base current switches with the phase.
*   Output gate: 6 units (two Nx=3 tails, rppd w=3u l=7.42u each) and loads of 0.67 kOhm (rppd w=3u
*     l=7.42u): 0.4 V single-ended at DC, a ratio of rppd; with 50 fF of lane input, 30 fF of wire and the
*     collectors, about 95 fF a side, a time constant of about 63 ps. With 5 units and 0.8 kOhm the swing
*     at 3 GHz at the slow corner was 298 mV; with 6 it was 317 mV (the buf bench's swing_mv, 2026-12-19),
*     and it is 321 mV with the cell of commit f8108da (the run of the table).
*   One load of each latch (XRm1 l=9.37u, XRs1 l=4.69u) is 1% longer: the latches' balanced state is an
*     operating point, and the imbalance makes the noiseless operating point lean to q low (disabled);
*     without it a run from the operating point started with a 9 ps runt at t = 0.
*   All switching transistors Nx=1 (fT 120 to 250 GHz from 100 uA to 1 mA at typical).
*   Junctions: every MOS single finger, as/ad = w*0.34u, ps/pd = 2*(w+0.34u).
* Ring-side load (the buf bench's load_inp_ff, load_inn_ff: the charge into an input over a rising half-cycle
*   of it, over its swing; the runs of the table): inp 3.113, 3.947 and 2.437 fF at typical, slow and fast; inn
*   3.154, 4.003 and 2.491 fF. vt's own effect, cell against cell in the bench with its former 100 MOhm shunt
*   (2026-12-21; slow and fast, where the cell of commit 845746d reached its operating point): inp 3.958 and
*   2.468 fF before, 3.981 and 2.479 fF after (+0.6%, +0.5%); inn 4.040 and 2.543 fF before, 4.052 and 2.551
*   fF after (+0.3%, +0.3%). The shunt itself had read the load 0.9 to 2.4% high.
* Power: 13 units from vdd25, 3.21 mW at typical (the buf bench's power_mw, the run of the table), the same enabled
*   or disabled; vdd12 only the en inverter's switching. The collector drop, vt, the bleeds and the cascodes
*   draw nothing more.
* Wire loads (estimate, Metal1/Metal2 at 0.1 fF/um): aip/ain 30 um (3 fF) to the three pairs they drive;
*   qp/qn 30 um (3 fF); e_p/e_n 20 um (2 fF); outp/outn: the route to the lane's clock input, 30 fF a side
*   (the lane's 50 fF input is the bench's load); ci none (it is decoupled by XCci), ke1/ke2 none (each
*   cascode sits on its tail), vt none (decoupled by XCt). Plain capacitors Cw*, dropped once the cell is drawn.
.subckt cml_buf inp inn en outp outn vbcs vdd25 vdd12 vss
* --- input followers
XRci  vdd25 ci vss rppd w=1u l=2.78u
XCci  vdd25 ci cap_cmim w=14.1u l=14.1u
XQi1  ci inp aip vss npn13G2 Nx=1
XQi2  ci inn ain vss npn13G2 Nx=1
XQsi1 aip vbcs esi1 vss npn13G2v Nx=1
XRsi1 esi1 vss vss rppd w=1u l=7.42u
XQsi2 ain vbcs esi2 vss npn13G2v Nx=1
XRsi2 esi2 vss vss rppd w=1u l=7.42u
* --- the top of the logic's loads: vt, 0.2 V below vdd25 (five units through rppd)
XRt   vdd25 vt vss rppd w=4u l=3.64u
XCt   vdd25 vt cap_cmim w=14.1u l=14.1u
* --- enable to CML: e_p high while en is high
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenp enb en vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRe1  vt e_n vss rppd w=1u l=10.5u
XQk1  e_n vt ke1 vss npn13G2 Nx=1
XQe1  ke1 vbcs ee1 vss npn13G2v Nx=1
XRee1 ee1 es1 vss rppd w=1u l=7.0u
XMe1  es1 en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRe2  vt e_p vss rppd w=1u l=10.5u
XQk2  e_p vt ke2 vss npn13G2 Nx=1
XQe2  ke2 vbcs ee2 vss npn13G2v Nx=1
XRee2 ee2 es2 vss rppd w=1u l=7.0u
XMe2  es2 enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- master latch: transparent while the phase is high; mp follows e_p
XQtm  tm vbcs etm vss npn13G2v Nx=1
XRtm  etm vss vss rppd w=1u l=7.42u
XQcm1 emm aip tm vss npn13G2 Nx=1
XQcm2 hmm ain tm vss npn13G2 Nx=1
XQm1  mn e_p emm vss npn13G2 Nx=1
XQm2  mp e_n emm vss npn13G2 Nx=1
XQm3  mn mp hmm vss npn13G2 Nx=1
XQm4  mp mn hmm vss npn13G2 Nx=1
XRm1  vt mp vss rppd w=1u l=9.37u
XRm2  vt mn vss rppd w=1u l=9.28u
XRbm  emm hmm vss rhigh w=0.5u l=6.1u
* --- slave latch: transparent while the phase is low; qp follows mp
XQts  ts vbcs ets vss npn13G2v Nx=3
XRts  ets vss vss rppd w=3u l=7.42u
XQcs1 ess ain ts vss npn13G2 Nx=1
XQcs2 hss aip ts vss npn13G2 Nx=1
XQs1  qn mp ess vss npn13G2 Nx=1
XQs2  qp mn ess vss npn13G2 Nx=1
XQs3  qn qp hss vss npn13G2 Nx=1
XQs4  qp qn hss vss npn13G2 Nx=1
XRs1  vt qp vss rppd w=1.5u l=4.69u
XRs2  vt qn vss rppd w=1.5u l=4.64u
XRbs  ess hss vss rhigh w=0.5u l=3.05u
* --- output: phase (lower pair) AND q (upper pair); the cascode XQd takes the low half to outp
XQto1 to vbcs eto1 vss npn13G2v Nx=3
XRto1 eto1 vss vss rppd w=3u l=7.42u
XQto2 to vbcs eto2 vss npn13G2v Nx=3
XRto2 eto2 vss vss rppd w=3u l=7.42u
XQa1  ua aip to vss npn13G2 Nx=1
XQa2  ub ain to vss npn13G2 Nx=1
XQu1  outn qp ua vss npn13G2 Nx=1
XQu2  outp qn ua vss npn13G2 Nx=1
XQd   outp vt ub vss npn13G2 Nx=1
XRo1  vdd25 outp vss rppd w=3u l=7.42u
XRo2  vdd25 outn vss rppd w=3u l=7.42u
XRbo  ua ub vss rhigh w=0.5u l=12.2u
* --- estimated wire loads
Cwa1 aip vss 3f
Cwa2 ain vss 3f
Cwq1 qp vss 3f
Cwq2 qn vss 3f
Cwe1 e_p vss 2f
Cwe2 e_n vss 2f
Cwo1 outp vss 30f
Cwo2 outn vss 30f
.ends cml_buf
