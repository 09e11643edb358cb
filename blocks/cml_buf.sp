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
*     (aip, ain), the level at which it can clock a latch or drive the lower pair of a series gate.
*   Enable to CML: en and its inverse switch two unit tails (an sg13_lv_nmos in each tail's emitter leg,
*     where it sees less than 0.6 V) under two 4 kOhm rppd loads: e_p, e_n, a CML pair at vdd25 level.
*   Retiming: a CML master-slave flip-flop clocked by the phase. The master is transparent while the
*     phase is high, the slave while it is low, so q (qp, qn) changes only just after a falling edge of
*     the phase, and is settled through the next high half.
*   Output: a series-gated AND of the phase (lower pair) and q (upper pair) on one 6-unit tail, loaded by
*     rppd. While the phase is low its current goes through a cascode (XQd, base on vdd25, the high level
*     of q) to outp, whatever q is, so q changes while the output does not move: the first pulse after en
*     rises and the last before it falls are whole. While q is low the current goes to outp in both
*     halves (held state). Both paths of the phase go through two transistors (the cascode matches the
*     upper pair), so rising and falling output edges see the same stack and the duty cycle holds.
*   The output stage is the gate itself: no further buffer, so the gate's load is the lane's.
*
* Sizes.
*   Input followers: 1 unit each (Nx=1 sink, rppd 2.0 kOhm): each drives three bases (master and slave
*     clock pairs, the gate's lower pair), about 30 fF; 2 units each gave the same pulses and swing in
*     the buf bench (within 0.2% and 4 mV) for 0.5 mW more.
*   Enable tails: 1 unit (rppd 1.9 kOhm plus the switch, sg13_lv_nmos 2u, 0.35 kOhm at a 1.2 V gate at
*     typical, so about 90 uA); loads rppd 4.0 kOhm (w=1u l=15.1u): e swings about 0.36 V, which steers
*     the master's data pair fully. Only the active side draws.
*   Master latch: 1 unit, loads 4.0 kOhm: it drives only the slave's data pair and has half a period to
*     track en, which moves once per toggle.
*   Slave latch: 3 units, loads 1.33 kOhm (rppd w=1.5u l=7.42u): q drives the 6-unit upper pair and must
*     settle in the low half after the falling edge. With 2 units (2.0 kOhm) the first pulse after each
*     enable was 47.4% of the period at 3 GHz at the slow corner (q still moving at the next rising
*     edge); with 3 units it is 48.5% (the buf bench's min_pulse_pct), the steady pulses 50%.
*   Output gate: 6 units (Nx=6, rppd w=6u l=7.42u, 0.33 kOhm) and loads of 0.67 kOhm (rppd w=3u
*     l=7.42u): 0.4 V single-ended at DC, a ratio of rppd; with 50 fF of lane input, 30 fF of wire and the
*     collectors, about 95 fF a side, a time constant of about 63 ps. With 5 units and 0.8 kOhm the swing
*     at 3 GHz at the slow corner was 298 mV; with 6 it is 320 mV (the buf bench's swing_mv).
*   One load of each latch (XRm1, XRs1) is 1% longer: the latches' balanced state is an operating point,
*     and the imbalance makes the noiseless operating point lean to q low (disabled); without it a run
*     from the operating point started with a 9 ps runt at t = 0.
*   All switching transistors Nx=1 (fT 120 to 250 GHz from 100 uA to 1 mA at typical).
*   Junctions: every MOS single finger, as/ad = w*0.34u, ps/pd = 2*(w+0.34u).
* Power: 13 units from vdd25, 1.35 mA and 3.4 mW at typical (the buf bench's power_mw), the same enabled
*   or disabled; vdd12 only the en inverter's switching.
* Wire loads (estimate, Metal1/Metal2 at 0.1 fF/um): aip/ain 30 um (3 fF) to the three pairs they drive;
*   qp/qn 30 um (3 fF); e_p/e_n 20 um (2 fF); outp/outn: the route to the lane's clock input, 30 fF a side
*   (the lane's 50 fF input is the bench's load). Plain capacitors Cw*, dropped once the cell is drawn.
.subckt cml_buf inp inn en outp outn vbcs vdd25 vdd12 vss
* --- input followers
XQi1  vdd25 inp aip vss npn13G2 Nx=1
XQi2  vdd25 inn ain vss npn13G2 Nx=1
XQsi1 aip vbcs esi1 vss npn13G2v Nx=1
XRsi1 esi1 vss vss rppd w=1u l=7.42u
XQsi2 ain vbcs esi2 vss npn13G2v Nx=1
XRsi2 esi2 vss vss rppd w=1u l=7.42u
* --- enable to CML: e_p high while en is high
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenp enb en vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRe1  vdd25 e_n vss rppd w=1u l=15.1u
XQe1  e_n vbcs ee1 vss npn13G2v Nx=1
XRee1 ee1 es1 vss rppd w=1u l=7.0u
XMe1  es1 en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRe2  vdd25 e_p vss rppd w=1u l=15.1u
XQe2  e_p vbcs ee2 vss npn13G2v Nx=1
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
XRm1  vdd25 mp vss rppd w=1u l=15.25u
XRm2  vdd25 mn vss rppd w=1u l=15.1u
* --- slave latch: transparent while the phase is low; qp follows mp
XQts  ts vbcs ets vss npn13G2v Nx=3
XRts  ets vss vss rppd w=3u l=7.42u
XQcs1 ess ain ts vss npn13G2 Nx=1
XQcs2 hss aip ts vss npn13G2 Nx=1
XQs1  qn mp ess vss npn13G2 Nx=1
XQs2  qp mn ess vss npn13G2 Nx=1
XQs3  qn qp hss vss npn13G2 Nx=1
XQs4  qp qn hss vss npn13G2 Nx=1
XRs1  vdd25 qp vss rppd w=1.5u l=7.49u
XRs2  vdd25 qn vss rppd w=1.5u l=7.42u
* --- output: phase (lower pair) AND q (upper pair); the cascode XQd takes the low half to outp
XQto  to vbcs eto vss npn13G2v Nx=6
XRto  eto vss vss rppd w=6u l=7.42u
XQa1  ua aip to vss npn13G2 Nx=1
XQa2  ub ain to vss npn13G2 Nx=1
XQu1  outn qp ua vss npn13G2 Nx=1
XQu2  outp qn ua vss npn13G2 Nx=1
XQd   outp vdd25 ub vss npn13G2 Nx=1
XRo1  vdd25 outp vss rppd w=3u l=7.42u
XRo2  vdd25 outn vss rppd w=3u l=7.42u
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
