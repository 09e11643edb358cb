* v2i_prop: the proportional path's voltage (vprop - vcm) to a current into the ring's tail mirror (ictl),
* with the fixed part of ictl from a filtered, degenerated source
*
* Ports: vprop vcm | ictl | ib_v2i | vdd25 vss
*   vprop, vcm : the proportional node and its common mode (0.60 V, from bias); gates, no current
*   ictl       : current out of vdd25 into the ring's tail-mirror diode; rises with vprop - vcm
* Bias pin: ib_v2i, the bias block's 20 uA sink, taken from the diode XMPb.
* HBTs: none (every device here is a MOS, rppd, rhigh or cap_cmim).
*
* Topology.
*   Pair: XM1 (gate vprop) and XM2 (gate vcm), sg13_hv_pmos, each on its own 5 uA tail (XMT1, XMT2, copies of
*     XMPb), their sources joined by the degeneration rppd XRg. XM2's drain feeds ictl directly (no mirror: a
*     mirror would add its own devices' noise); XM1's drain goes to vss. A rising vprop pushes current through
*     XRg from sa to sb, XM2 carries more and ictl rises: vprop - vcm raises the ring's frequency, as vint does.
*   Fixed current: XMPc, a degenerated sg13_hv_pmos (XRc, 1.04 V across it), sources most of ictl. Its gate
*     line ngc sits, in operation, on the filter node nf: rhigh XRf (4.35 MOhm) from the reference node ndc and
*     cap_cmim XCf (5 pF) to vdd25, a corner of 7.3 kHz, so that neither the bias block's noise (ib_v2i) nor the
*     reference chain's (XMPb, XMPm, XNd, XNs, XMDc) reaches ictl above it. The cap goes to vdd25, the
*     sources' rail: above the corner XMPc's gate follows vdd25 and its current does not.
*   Reference chain: XMPm copies XMPb's 20 uA into the nmos mirror XNd/XNs, which sinks it from XMDc, a copy of
*     XMPc at 20 uA (same W/L, same 1.04 V of rppd). XMDc is a buffered diode: XNs sinks from its drain xdc,
*     and the follower XFc drives its gate line ndc from xdc (bias XRFc), so that ndc is low-impedance: the
*     filter's charging current and the start-up switches do not move it. (A plain diode would sit 20 kOhm
*     behind the filter; XMDc's 1.04 V of degeneration also needs its drain above its gate, which the
*     follower's Vgs gives.)
*   Start-up: the filter settles with R C = 22 us, far slower than a start from a supply ramp. A timer bypasses
*     it: after the supplies rise, tq starts at vdd25 (XCq, 10 pF to vdd25) and is discharged by XNq2, a 1/64
*     copy (about 23 nA) of the small reference XPq/XNq1; while tq is high, XS1 (and XS1p for high node levels)
*     joins the gate line to ndc directly, and XS2 is open, so XMPc follows ndc within a few ns and the filter
*     charges through XRf in the background, loading nothing but the buffered ndc. As tq falls (about 2.3 mV/us)
*     XPu turns on and tu rises across rhigh XRu: XS2 joins the gate line to nf before XS1 lets go, both
*     slowly, so the handover moves ictl by 30 ppm at most, over some 200 us (900 us transients of both
*     V-to-Is into a diode from a 1 ns supply ramp, 2026-12-19, schematic: handover at 475 us at typical, 25
*     ppm; 378 us at fast, 27 ppm; 591 us at slow, 27 ppm). In the first microsecond ictl is within 60 ppm of
*     its final value and moves by 3 ppm a microsecond (the filter's charging current through ndc). In an operating point tq = 0: the filter is in place
*     (every .noise and every bench that starts from an operating point sees the filtered circuit). A start
*     by en with the supplies already up does not rerun the timer: the filter then settles in its own 22 us.
*   ictl here = XMPc (57.0 uA) + XM2 (5.1 uA at vprop = vcm) + gprop*(vprop - vcm), at typical.
*   K_prop / K_int = gprop / gint, the ratio of two transconductances each set by an rppd (XRg here, XRs and
*   the 1/4 mirror in v2i_int): 0.346 at typical, 0.346 at slow, 0.344 at fast (the v2i bench's
*   kprop_over_kint), a spread of 0.6%, whatever the ring's own gain.
* With the bias block of commit 3868b1b (its currents referred to a bandgap; the v2i bench, schematic,
*   2026-12-19): ictl 74.2 uA at typical (68.3 slow, 82.2 fast), gprop 0.147 of ictl per volt (0.136, 0.152),
*   K_prop/K_int 0.345 (0.347, 0.340). The sizes' figures below are with the bias block of commit d2c7b42; the
*   noise is the committed circuit's (Noise, below).
*
* Sizes (typical, the v2i bench's circuit, schematic, 2026-12-19).
*   XRg rppd w=1u l=230.8u (60 kOhm) against 2/gm of the pair (about 24 kOhm at 5 uA, weak inversion):
*     gprop = 1/(Rg + 2/gm) = 10.9 uA/V, 0.145 of ictl per volt (the interface's 0.14 to 0.18), 10.85 uA/V
*     over +-0.15 V: linear. The pair's tails need only carry the swing, +-0.15 V x 10.9 uA/V = +-1.6 uA:
*     5 uA each. A small tail puts little of its noise (and of the bias block's) into ictl.
*   XM1, XM2 sg13_hv_pmos 20u/1u (ng=2), bulk to own source: weak inversion at 5 uA (Vsg 0.74 V), drains at
*     vss and at ictl (0.92 V): XM2's Vsd 0.42 V against a Vdsat of 0.14 V.
*   XMPb 8u/2u with rppd XRb 20 kOhm (l=76.92u, 0.40 V) on ib_v2i; tails XMT1, XMT2 2u/2u with 80 kOhm
*     (l=307.7u): a quarter of XMPb. Their drains (sa, sb) sit at 1.34 V; 0.36 V of Vsd margin at typical, 0.26
*     V at slow. Small devices: ib_v2i slews its own gate line with 20 uA at a start.
*   XMPm 8u/2u, 20 kOhm: a copy of XMPb; XNd, XNs sg13_hv_nmos 4u/2u: 1:1 into XMDc.
*   XMDc 12u/2u (ng=4) with rppd XRdc 52 kOhm (l=200u): 1.04 V of degeneration at 20 uA; W/L 6 keeps its Vsg
*     (1.14 V) above the follower's Vgs (0.73 V) by more than its Vdsat, so it stays saturated (0.08 V of
*     margin at typical, 0.06 V at fast, 0.10 V at slow). XFc 20u/0.5u at 16 uA (XRFc 20 kOhm, l=76.92u):
*     the loop's second pole is above 200 MHz; its unity gain (about 40 MHz) sets the bias path's bandwidth
*     (an ac run from ib_v2i to ictl: flat, no peaking, 46 MHz at typical, 36 at slow, 55 at fast).
*     XCx 10 fF on xdc.
*   XMPc 33.84u/2u (ng=8), 2.82 times XMDc, with XRc 18.4 kOhm (l=70.92u): 57.0 uA, 1.04 V across XRc; the
*     largest drop that leaves XMPc saturated with its drain on ictl (Vsd 0.53 V against a Vdsat of 0.33 V at
*     typical; 0.11 V of margin at slow).
*   Filter: rhigh w=0.5u l=1471u (1360 Ohm/sq x 1471/0.46 = 4.35 MOhm) and cap_cmim 57.7u x 57.7u (5 pF):
*     7.3 kHz. The resistor's own noise, 4kT R, reaches the gate only above the corner divided by (f/fc)^2.
*   Switches: XS2 sg13_hv_nmos 4u/0.45u (its on-resistance, about 0.3 kOhm, is in series with the gate line:
*     its noise is 0.129 pA/rtHz at ictl, 0.29 ps: Noise, below); XS1 0.5u/0.45u and XS1p sg13_hv_pmos
*     4u/0.45u (the pmos passes the high node levels of a start).
*   Timer: XPq 0.5u/4u (about 1.5 uA), XNq1 4u/2u, XNq2 0.5u/16u (1/64 of XNq1), XCq cap_cmim 81.6u x 81.6u
*     (10 pF): tq falls from vdd25 to XS1's threshold in about 450 us, 20 times the filter's R C. XPu 0.5u/2u
*     and rhigh XRu 1 MOhm (l=367.6u): tu rises as tq falls below vdd25 - |Vth|.
*   Junctions: as/ad/ps/pd from the kit's layout rule (ng=1: w*0.34u; ng=2, 4, 8 by the even-ng rule).
* Noise (benches/jitter_noise.sp alone at typical, band 4, vint 0.6298 V and vprop = vcm, the jitter bench's
*   operating point in the whole run of e46b08e; the blocks and deck of commit 0bbd6f7, `signoff sim` of a
*   command that runs the deck through sim/blocks.py, 2026-12-21, schematic, 16 s of CPU; model/noise_sources.py
*   on its files, each share at ictl carried to jitter through the locked loop of that run's jitter bench:
*   K_ictl 24.76 GHz/mA, K_int 800.8 and K_prop 273.0 MHz/V, pumps 19.97 and 52.01 uA, lf at its design values,
*   model/jitter.py, 10 kHz to 50 MHz; 1 pA/rtHz of white current at ictl is 2.25 ps there).
*   The fixed current's own resistor sets the floor: 4kT/XRc = 1.66e-20/18.4k = 9.0e-25 A^2/Hz, 0.95 pA/rtHz,
*   of which about 0.83 reaches ictl (XMPc's gm R = 4.9): XRc read 0.764 pA/rtHz at ictl at 1 MHz, 1.72 ps
*   alone; XMPc's own channel 0.403 pA/rtHz at 1 MHz (1.20 at 10 kHz), 0.92 ps. The largest drop XRc can take
*   (1.04 V) is what the headroom between vdd25 and the ring's diode (0.92 V) leaves: a current I set by a
*   resistor with V across it has at least 4kT I/V, so 75 uA of ictl from 2.375 V (slow) cannot be quieter
*   than about 1 pA/rtHz.
*   XRg (4kT gprop = 1.8e-25 A^2/Hz) 0.342 pA/rtHz, 0.77 ps; the tail XMT2 and its resistor XRt2 0.44 and 0.48
*   ps; the pair XM1, XM2 0.39 and 0.40 ps; the switch XS2 0.29 ps. The bias block reaches ictl through ib_v2i
*   alone (v2i_int takes none of its pins): 1.12 ps in all (its XRev 0.60, XR2 0.51 ps). Through the filter,
*   the reference chain (XNd, XNs, 10.4 pA/rtHz each at 10 kHz) is 0.43 pA/rtHz at 100 kHz and 0.16 ps each,
*   the filter's XRf 0.31 ps.
*   This block's share of the control path: 1.032 pA/rtHz at 1 MHz, 2.36 ps of 3.06 ps at typical (the run
*   above); slow and fast were not run with this deck.
* Power (typical): from vdd25, XMPb 20 (ib_v2i's own), tails 10, XMPm 20, XMDc 20, XFc 16, XMPc 57, XM2 into
*   ictl 5 (of the tails), timer 1.6 and XRu 2.5 uA: about 147 uA, 0.37 mW; 62 uA of it is ictl itself.
* Wire loads (estimate, Metal1/Metal2 at 0.1 fF/um): ngc, the gate line of XMPc and the switches, 40 um
*   (4 fF); ndc 20 um (2 fF); nf 20 um (2 fF); sa, sb 20 um (2 fF each, XRg runs between them); xdc, nm, sc,
*   nq 10 um (1 fF each); tq, tu 20 um (2 fF each). ib_v2i's route from the bias block is in the top's
*   estimate of the bias outputs; vprop's and vcm's routes are in the top; ictl's in the ring's own wire load.
*   Plain capacitors Cw*, dropped once the cell is drawn.
.subckt v2i_prop vprop vcm ictl ib_v2i vdd25 vss
* --- reference diode on ib_v2i and the pair's tails
XMPb ib_v2i ib_v2i sb0 sb0 sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRb vdd25 sb0 vss rppd w=1u l=76.92u
XMT1 sa ib_v2i st1 st1 sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRT1 vdd25 st1 vss rppd w=1u l=307.7u
XMT2 sb ib_v2i st2 st2 sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRT2 vdd25 st2 vss rppd w=1u l=307.7u
* --- degenerated pmos pair: XM2's drain into ictl
XRg sa sb vss rppd w=1u l=230.8u
XM1 vss vprop sa sa sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2 ictl vcm sb sb sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* --- reference chain to the fixed current's buffered diode XMDc
XMPm nm ib_v2i sm sm sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRm vdd25 sm vss rppd w=1u l=76.92u
XNd nm nm vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNs xdc nm vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDc xdc ndc sdc sdc sg13_hv_pmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XRdc vdd25 sdc vss rppd w=1u l=200u
XCx xdc vdd25 cap_cmim w=2.58u l=2.58u
XFc vdd25 xdc ndc vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XRFc ndc vss vss rppd w=1u l=76.92u
* --- filter: ndc - rhigh - nf, 5 pF to vdd25
XRf ndc nf vss rhigh w=0.5u l=1471u
XCf nf vdd25 cap_cmim w=57.7u l=57.7u
* --- start-up: the gate line on ndc while tq is high, on nf once tu has risen
XS1 ngc tq ndc vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1p ngc tu ndc vdd25 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2 ngc tu nf vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPq nq ib_v2i vdd25 vdd25 sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNq1 nq nq vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNq2 tq nq vss vss sg13_hv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCq tq vdd25 cap_cmim w=81.6u l=81.6u
XPu tu tq vdd25 vdd25 sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRu tu vss vss rhigh w=0.5u l=367.6u
* --- the fixed current into ictl
XMPc ictl ngc sc sc sg13_hv_pmos w=33.84u l=2u ng=8 as=7.6986p ad=6.4296p ps=45.94u pd=36.88u
XRc vdd25 sc vss rppd w=1u l=70.92u
* --- estimated wire loads
Cwngc ngc vss 4f
Cwndc ndc vss 2f
Cwnf nf vss 2f
Cwsa sa vss 2f
Cwsb sb vss 2f
Cwxdc xdc vss 1f
Cwnm nm vss 1f
Cwsc sc vss 1f
Cwnq nq vss 1f
Cwtq tq vss 2f
Cwtu tu vss 2f
.ends v2i_prop
