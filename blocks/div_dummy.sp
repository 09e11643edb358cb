* div_dummy: the load of cml_div2's clock input alone, for the ring phase pairs that drive no divider
*
* Ports: inp inn | vbcs | vdd25 vss
*   inp, inn : CML clock in, high level near vdd25, 0.3 to 0.45 V single-ended (two ring phases pk, p(k+5))
* Bias pin: vbcs (the CML tail base bias of the bias block). The cell takes 6 unit tails, 0.6 mA, as cml_div2.
* No outputs: the cell divides nothing; it stands where the top needs a phase pair loaded as p0/p5 is by the
* feedback divider's first cml_div2.
*
* Topology. cml_div2's input stage as it is, and the two latches' clock pairs as one pair:
*   - The clock followers, their tails, their collector drop and its decoupling, and the level shift of cn
*     (XQfp, XQfn, XQtfp, XQtfn, XRfp, XRfn, XRci, XCci, XRof) and the follower outputs' wire estimates
*     (Cwcp, Cwcn) are cml_div2's, device for device and size for size: the phase's load is mostly the
*     follower's base (its base-collector junction to the decoupled ci, its base-emitter junction bootstrapped
*     by its emitter, and its base current), and the rest is what the follower drives: in a scratch run at
*     typical (a deck in build/, not a bench of the project) the followers and their tails alone read 2.02 fF
*     where the divider reads 2.52 fF (inp, rising, the div2 stand-in's swing), so the clock pairs and what
*     hangs on them are about a fifth of the load, and they are kept as follows.
*   - In cml_div2, cp drives two clock transistors, the master's (XQcm1, tracking) and the slave's (XQcs2,
*     holding), and cn the other two (XQcm2, XQcs1); each pair sits on its own 2-unit tail. In each half of the
*     clock both transistors on one line are on together and both on the other line off together, their tails'
*     emitters are the same node voltage (the higher of cp, cn less a Vbe), and each on transistor's collector
*     sits a Vbe below a latch output that is high, each off one about 0.1 V above that on level (the bleed
*     resistor between the two upper emitter nodes of each latch). Here the two transistors on each line are
*     one npn13G2 of Nx=2 (XQc1 on cp, XQc2 on cn) on one 4-unit tail (XQt, npn13G2v Nx=4, with two of the
*     latch tails' emitter resistors in parallel): the same emitter area, current and current density on each
*     line, the same tail area on vbcs, and the same collector levels.
*   - The latches' data and hold pairs (8 transistors in cml_div2) are stood in for in one fixed state: each
*     clock transistor's collector is the emitter of one npn13G2 Nx=2 (XQu1 over XQc1, XQu2 over XQc2) whose
*     base is at vdd25 (the high latch output that the conducting data or hold transistor has for its base)
*     and whose collector goes to the low output's load (XRm1 and XRm2: two of cml_div2's 2.0 kOhm loads in
*     parallel, as both latches' conducting transistors pull one load each), so the on collector level is a Vbe
*     below vdd25 and the collector-emitter voltage of XQu1/XQu2 is the swing less a Vbe below vdd25, as in the
*     divider. The bleed (two of cml_div2's 10 kOhm rhigh, XRb1 and XRb2, for the two latches' bleeds) holds
*     the off collector about 0.1 V above the on one, as in the divider, and keeps the off clock transistor's
*     collector-emitter voltage down (cml_div2's header: without it the off side floats up towards its base).
*   - Why the fixed state and not the divider's: which data or hold transistor conducts does not reach the
*     clock line (its collector node is a Vbe below a high output either way). What the divider adds is its
*     toggling: while cp is high the master resolves its new state, its outputs cross, and the off collectors
*     over cn (the master's hold node and the slave's track node, whose bases are the master's outputs) dip
*     and recover within the half-cycle; while cn is high the slave does the same to the off nodes over cp. The
*     dip couples into cn or cp through an off transistor's base-collector junction, on a line that a follower
*     drives, and reaches the phase only through the follower: the bench's figures below, the
*     divider's and this cell's over both halves of two successive clock periods (the divider's two states),
*     measure what the fixed state leaves out.
* HBT instances: 9 (cml_div2: 18). In two scratch runs of 16 copies on one stand-in (6 ns at 2 ps steps, typical,
*   2026-12-21, one core of a loaded machine; decks in build/, not benches of the project) 16 of these cells added
*   12.4 and 8.9 s of CPU to the bare stand-in's 8.6 and 15.5 s, and 16 cml_div2 23.2 and 27.9 s: about half the
*   divider's time (the first run's cell had single resistors of twice the width in place of XRt1/2, XRm1/2, XRb1/2).
*   The top holds 583 HBTs with four of these, 619 with four cml_div2 (counted in the block files).
* Self-heating: kept (selft not set), as in cml_div2, so that each junction runs at the divider's temperature.
*   selft=0 on all nine took no measurable time off the same 16-copy run (12.8 s against 12.4 s).
*
* Sizes. Every size is cml_div2's (its header gives the reasons), or twice one of its devices where two of its
*   devices become one:
*   XQc1, XQc2 npn13G2 Nx=2: XQcm1 + XQcs2 and XQcm2 + XQcs1, each Nx=1 at 200 uA.
*   XQt npn13G2v Nx=4 and XRt1, XRt2 rppd 1.0 kOhm (w=1u l=3.71u) each: XQtm and XQts (Nx=2 each) with their
*     emitter resistors, 400 uA.
*   XQu1, XQu2 npn13G2 Nx=2: a conducting data or hold transistor of each latch (Nx=1, 200 uA) for each line.
*   XRm1, XRm2 rppd 2.0 kOhm (w=1u l=7.42u): the latches' loads, 400 uA in the two: m at vdd25 - 0.4 V.
*   XRb1, XRb2 rhigh 10 kOhm (w=0.5u l=3.05u): the two latches' bleeds XRbm, XRbs.
* Ring-side load (the div_dummy bench: signoff sim signoff/opphase.toml div_dummy --corner typ, slow, fast;
*   2026-12-21; transistor schematic; commit 8dfc045). The bench drives cml_div2 (loaded
*   by a second cml_div2, as in the divider and the div2 bench) and this cell from two copies of the div2
*   bench's stand-in at 2.0 GHz and takes the div2 bench's figure, the charge into an input over a half-cycle of
*   it over its swing, over both halves (rise, fall) of two successive periods (the divider's two states).
*   Divider / this cell, fF, with the stand-in at the ring's swing (415, 419, 414 mV at typical, slow, fast):
*     typical  inp rise 2.41 / 2.47, fall 2.26 / 2.32; inn rise 2.50 / 2.58, fall 2.36 / 2.44
*     slow     inp rise 3.21 / 3.23, fall 2.84 / 2.86; inn rise 3.30 / 3.37, fall 2.94 / 3.00
*     fast     inp rise 1.90 / 1.92, fall 1.84 / 1.86; inn rise 2.04 / 2.05, fall 1.98 / 1.99
*   and with the div2 bench's stand-in (513, 516, 514 mV): inp rise 2.50 / 2.53, 3.26 / 3.30, 1.93 / 2.00; inn
*   rise 2.58 / 2.61, 3.30 / 3.40, 2.04 / 2.05 (typical, slow, fast). The two periods agree within 0.01 fF in
*   either cell: the divider's state does not show in its load. The largest |this cell - divider| over every
*   figure of both swings (load_diff_max_ff): 0.080, 0.095 and 0.068 fF at typical, slow and fast, against the
*   1 fF allowed; over the edge figures (the charge to the half-cycle's mid-level only, edge_diff_max_ff): 0.16,
*   0.20 and 0.13 fF. This cell reads 0.01 to 0.10 fF above the divider in every half-cycle figure; in a scratch
*   run at typical (not a bench of the project) the unmerged form (the two clock pairs on their own tails, the
*   same fixed state, 14 HBTs) read 0.03 to 0.04 fF above it at the div2 stand-in's swing, as this one does
*   (0.03 fF): the offset is the fixed state's, not the merge's. The div2 bench's own run at typical (signoff sim
*   signoff/opphase.toml div2 --corner typ, 2026-12-21, dfa7aad) gives load_inp_ff 2.448 and load_inn_ff 2.577
*   for the divider, against 2.50 and 2.58 here (this bench's second stand-in and cell share its bias block).
* Power: 0.6 mA from vdd25, 1.47, 1.26 and 1.71 mW at typical, slow and fast (the bench's power_mw, the runs
*   above), as cml_div2 (1.47 mW at typical in the div2 run above). Its 6 unit tails keep vbcs's load as the bias
*   bench counts it (six cml_div2 instances of 6 units).
* Breakdown: worst Vce of each HBT over the bench's runs (both swings from the operating point, and an idle
*   run with the stand-in stopped: both inputs at vdd25), typical / slow / fast, the runs above; (v): npn13G2v:
*     XQfp 1.12 / 1.03 / 1.17 V, XQfn 1.10 / 1.01 / 1.16 V, XQtfp (v) 1.52 / 1.47 / 1.60 V,
*     XQtfn (v) 1.43 / 1.37 / 1.50 V, XQt (v) 0.71 / 0.72 / 0.75 V, XQc1 1.08 / 1.01 / 1.13 V,
*     XQc2 1.12 / 1.04 / 1.17 V, XQu1 0.58 / 0.50 / 0.62 V, XQu2 0.58 / 0.50 / 0.62 V.
*   The largest npn13G2 is 1.17 V (XQfp, fast), under the architecture's 1.4 V; the largest npn13G2v 1.60 V
*   (XQtfp, fast), under its card's 2.2 V. Both are cml_div2's followers' figures (1.17 and 1.60 V there).
* Wire loads (estimate): Cwcp, Cwcn as cml_div2's (the cell must load like it); dropped once both are drawn.
.subckt div_dummy inp inn vbcs vdd25 vss
* --- clock followers: cml_div2's, cp one Vbe below inp, cn one Vbe and 100 mV below inn
XRci  vdd25 ci vss rppd w=1u l=2.78u
XCci  vdd25 ci cap_cmim w=14.1u l=14.1u
XQfp  ci inp cp vss npn13G2 Nx=1
XQfn  ci inn cnx vss npn13G2 Nx=1
XRof  cnx cn vss rppd w=1u l=3.71u
XQtfp cp vbcs efp vss npn13G2v Nx=1
XRfp  efp vss vss rppd w=1u l=7.42u
XQtfn cn vbcs efn vss npn13G2v Nx=1
XRfn  efn vss vss rppd w=1u l=7.42u
* --- both latches' clock pairs as one pair on the two latches' tails
XQt   t vbcs et vss npn13G2v Nx=4
XRt1  et vss vss rppd w=1u l=3.71u
XRt2  et vss vss rppd w=1u l=3.71u
XQc1  e1 cp t vss npn13G2 Nx=2
XQc2  e2 cn t vss npn13G2 Nx=2
* --- the latches in a fixed state: a conducting transistor over each clock line, its base at the high output
XQu1  m vdd25 e1 vss npn13G2 Nx=2
XQu2  m vdd25 e2 vss npn13G2 Nx=2
XRm1  vdd25 m vss rppd w=1u l=7.42u
XRm2  vdd25 m vss rppd w=1u l=7.42u
XRb1  e1 e2 vss rhigh w=0.5u l=3.05u
XRb2  e1 e2 vss rhigh w=0.5u l=3.05u
* --- estimated wire loads: the follower outputs', as cml_div2's
Cwcp cp vss 3f
Cwcn cn vss 3f
.ends div_dummy
