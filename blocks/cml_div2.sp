* cml_div2: CML divide-by-2, a master-slave pair of npn13G2 latches in a loop with one inversion
*
* Ports: inp inn | outp outn | vbcs | vdd25 vss
*   inp, inn   : CML clock in, high level near vdd25, 0.3 to 0.45 V single-ended (the ring, or a cml_div2)
*   outp, outn : CML out at half the input frequency, high level near vdd25, about 0.4 V single-ended
* Bias pin: vbcs (the CML tail base bias of the bias block). The cell takes 6 unit tails, 0.6 mA.
* One cell serves both stages of the feedback divider: 2 GHz to 1 GHz and 1 GHz to 500 MHz.
*
* Topology. Each latch: a clock pair on a tail, steering the current either into a track pair (follows
* the data) or into a cross-coupled hold pair (keeps the state); both pairs share two rppd loads.
* The master tracks while the input is high, the slave while it is low; the slave's outputs feed the
* master's data inputs crossed (the inversion), so the slave toggles once per input period and its
* duty cycle comes from whole input periods (50%, whatever the input's duty cycle).
* Levels: the data pairs' bases sit at the loads' level (vdd25 high), so their emitters are one Vbe
* below it; a clock pair under them must have its bases near that level or lower, which the input
* (high at vdd25) is not. One emitter follower on each clock line drops the clock one Vbe; it is the
* only follower of the cell (the data paths have none). Two levels of switching pairs and the tail fit
* the 2.375 V of the slow corner: tail collector about 0.8 V, clock pair emitters there.
*
* Breakdown (every npn13G2 at or below 1.4 V collector-emitter; the architecture page, decisions of the
* second revision). Each fix, with the div2 bench's figure before it (the cell of the first loop with its
* tails on npn13G2v; 2026-12-19, transistor schematic):
*   - Clock pairs (XQcm1/2, XQcs1/2): the off side's upper emitter node (em or hm, es or hs) floated up
*     towards its base less the Vbe of a leakage current. At the operating point, where one side of each
*     clock pair is off for good (as when the ring stops), this gave 1.41 V at typical and 1.42 V at fast
*     (XQcm2, XQcs1). An rhigh of 10 kOhm (w=0.5u l=3.05u) between the two upper emitter nodes of each latch
*     (XRbm, XRbs) gives the off side a bleed of a few per cent of the tail, limited by itself (its voltage is
*     the difference of the two Vbe), so the node stands about 0.1 V above its on level. The bleed's pair
*     pulls against the holding pair with a few uA: the swing at slow went from 402 to 386 mV.
*   - Clock followers: Vce = (vdd25 - inp) + Vbe, 1.32 V at fast with stage 1's 0.47 V input on stage 2,
*     1.36 V when the bench's stand-in gives 0.4 V on an npn13G2v tail. XRci (rppd 0.75 kOhm) drops their
*     collectors by 0.15 V (the two followers' 200 uA); XCci (cap_cmim 300 fF to vdd25) holds ci while one
*     follower charges its output at an edge.
*   Worst Vce of each HBT, its corner and the run (div2 bench, both stages, every frequency run from the
*   operating point and the idle run; transistor schematic; (v): an npn13G2v):
*     XQfp 1.17 V fast, XQfn 1.15 V fast, XQtfp (v) 1.60 V fast, XQtfn (v) 1.49 V fast,
*     XQtm (v) 0.75 V fast, XQcm1 1.17 V fast, XQcm2 1.24 V fast, XQm1 0.98 V fast,
*     XQm2 0.93 V fast, XQm3 0.86 V fast, XQm4 0.86 V fast, XQts (v) 0.75 V fast,
*     XQcs1 1.24 V fast, XQcs2 1.17 V fast, XQs1 0.89 V fast, XQs2 0.93 V fast,
*     XQs3 0.86 V fast, XQs4 0.86 V fast.
*
* Sizes.
*   Latch tails 2 units (Nx=2, rppd 1.0 kOhm, 200 uA) and loads rppd 2.0 kOhm (w=1u l=7.42u): a
*   swing of 2 x 100 uA x 2.0 kOhm = 0.4 V, a ratio of two rppd (the unit current goes as 1/R of the
*   bias reference), 432 at typical, 386 at slow, 469 at fast mV in the div2 bench with the first loop's bias
*   block, and 413, 399 and 420 mV with the bandgap-referred one (div2 bench, 2026-12-20, schematic; its worst
*   Vce then 1.16, 1.09 and 1.21 V on the npn13G2, 1.53, 1.47 and 1.61 V on the npn13G2v). With about 20 fF on
*   a latch output the time constant is about 40 ps, and the div2 bench divides up to 6 GHz at the
*   slow corner in a scratch run (the cell must work to 3.5 GHz).
*   Clock followers 1 unit each (Nx=1, rppd 2.0 kOhm, 100 uA): each drives one clock base of each
*   latch; 2 units gave no speed that the cell needs, for 0.5 mW more.
*   Switching transistors Nx=1: at 100 to 200 uA the npn13G2 runs at 120 to 200 GHz fT (typical).
*   One slave load (XRs2) is 1% longer than the others. The latch pair's symmetric balanced state is
*   an operating point of the cell; with the imbalance the operating point is a resolved state, so a
*   transient from the operating point divides from the first input edge (the div2 bench's start_ns),
*   not from numerical noise. 1% of the load shifts no edge by a measurable amount.
* Ring-side load (the div2 bench's load_inp_ff, load_inn_ff on stage 1: the charge into an input over a rising
*   half-cycle of it, over its swing): inp 2.45, 3.28 and 1.87 fF at typical, slow and fast, against 2.45, 3.26
*   and 1.85 fF for the first loop's cell (+0.1%, +0.6%, +0.7%); inn 2.43, 3.24 and 1.92 fF at typical, slow
*   and fast, against 2.39, 3.20 and 1.88 fF for the first loop's cell (+1.6%, +1.2%, +2.3%).
* Power: 0.6 mA from vdd25 (1.55 mW at typical, the div2 bench's power_mw); nothing from vdd12. The
*   collector drop and the bleeds draw nothing more.
* Wire loads (estimate, Metal1/Metal2 at 0.1 fF/um): master outputs 20 um each (2 fF), clock
*   follower outputs to both latches 30 um (3 fF), the outputs to the next block 100 um (10 fF); ci none
*   (it is decoupled by XCci). The input wires are the driver's. Plain capacitors Cw*, dropped once the
*   cell is drawn.
.subckt cml_div2 inp inn outp outn vbcs vdd25 vss
* --- clock followers: cp one Vbe below inp, cn one Vbe and 100 mV below inn
XRci  vdd25 ci vss rppd w=1u l=2.78u
XCci  vdd25 ci cap_cmim w=14.1u l=14.1u
XQfp  ci inp cp vss npn13G2 Nx=1
XQfn  ci inn cnx vss npn13G2 Nx=1
XRof  cnx cn vss rppd w=1u l=3.71u
XQtfp cp vbcs efp vss npn13G2v Nx=1
XRfp  efp vss vss rppd w=1u l=7.42u
XQtfn cn vbcs efn vss npn13G2v Nx=1
XRfn  efn vss vss rppd w=1u l=7.42u
* --- master latch: tracks while cp is high; its data is the slave's output, crossed
XQtm  tm vbcs etm vss npn13G2v Nx=2
XRtm  etm vss vss rppd w=1u l=3.71u
XQcm1 em cp tm vss npn13G2 Nx=1
XQcm2 hm cn tm vss npn13G2 Nx=1
XQm1  mn outn em vss npn13G2 Nx=1
XQm2  mp outp em vss npn13G2 Nx=1
XQm3  mn mp hm vss npn13G2 Nx=1
XQm4  mp mn hm vss npn13G2 Nx=1
XRm1  vdd25 mp vss rppd w=1u l=7.42u
XRm2  vdd25 mn vss rppd w=1u l=7.49u
XRbm  em hm vss rhigh w=0.5u l=3.05u
* --- slave latch: tracks while cn is high
XQts  ts vbcs ets vss npn13G2v Nx=2
XRts  ets vss vss rppd w=1u l=3.71u
XQcs1 es cn ts vss npn13G2 Nx=1
XQcs2 hs cp ts vss npn13G2 Nx=1
XQs1  outn mp es vss npn13G2 Nx=1
XQs2  outp mn es vss npn13G2 Nx=1
XQs3  outn outp hs vss npn13G2 Nx=1
XQs4  outp outn hs vss npn13G2 Nx=1
XRs1  vdd25 outp vss rppd w=1u l=7.42u
XRs2  vdd25 outn vss rppd w=1u l=7.49u
XRbs  es hs vss rhigh w=0.5u l=3.05u
* --- estimated wire loads
Cwm1 mp vss 2f
Cwm2 mn vss 2f
Cwcp cp vss 3f
Cwcn cn vss 3f
Cwop outp vss 10f
Cwon outn vss 10f
.ends cml_div2
