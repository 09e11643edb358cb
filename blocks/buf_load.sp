* buf_load: the load of cml_buf's input alone (its followers and what they drive), for benches whose subject is the
* ring and in which the ten output buffers are only its loads; never in the top
*
* Ports: inp inn | vbcs | vdd25 vss
*   inp, inn : CML in, high level near vdd25, 0.3 to 0.45 V single-ended (the ring phases pk, p(k+5))
* Bias pin: vbcs (the CML tail base bias of the bias block). The cell takes 13 unit tails, as an enabled cml_buf.
* No outputs: it stands where a bench needs a ring phase pair loaded as an enabled cml_buf loads it (the ring
* bench, the jitter bench's ring deck, the MPD bench's buffers); its load bench (benches/buf_load.sp) holds its
* input load to the buffer's.
*
* Topology. What the phase sees of cml_buf is the input followers' bases: their base-collector junctions to the
*   decoupled collector node ci, their base-emitter junctions bootstrapped by their emitters, their base
*   currents, and through them what their emitters (aip, ain) drive. In a scratch run at typical (a deck in
*   build/, not a bench of the project; the load bench's stand-in at 0.41 V, 2026-12-21) the followers and their
*   sinks alone read 2.06 fF where the buffer reads 3.12 fF (inp, rising): the pairs on aip/ain are a third of the
*   load, and they are kept as follows.
*   - The followers, their sinks, the collector drop and its decoupling (XRci, XCci, XQi1, XQi2, XQsi1, XQsi2,
*     XRsi1, XRsi2) and aip/ain's wire estimates (Cwa1, Cwa2) are cml_buf's, device for device and size for size.
*   - In cml_buf aip drives one transistor of each of three pairs, the master latch's clock pair (XQcm1, on a
*     1-unit tail), the slave's (XQcs2, 3 units) and the output gate's lower pair (XQa1, 6 units), and ain the
*     other three (XQcm2, XQcs1, XQa2). All three switch together with the phase, each an Nx=1 transistor at its
*     tail's current. Here they are one npn13G2 of Nx=3 on each line (XQa1 on aip, XQa2 on ain) on the ten units
*     of their tails (XQt1, XQt2, XQt3, npn13G2v Nx=4, 4 and 2 over rppd at the unit density): the same emitter
*     area and the same current on each line. The kit's model scales every junction and the transit charge's
*     current with Nx (the model file), so the merged pair holds the three pairs' junction and transit charge;
*     what differs is the current density of each (1, 3 and 6 units in Nx=1 each, 3.3 here), which moves the
*     pairs' common emitter by tens of mV and the base resistance's drop.
*   - Each of those transistors' collectors is in cml_buf the emitter node of a transistor whose base stands at
*     vt (a high latch output, a high q, or XQd's base), so a conducting clock transistor's collector sits a Vbe
*     below vt, and an off one's about 0.1 V above that (the stage's bleed rhigh). Here the collectors of each
*     line are one node (cp, cn), each the emitter of an npn13G2 Nx=3 whose base and collector are vt (XQu1,
*     XQu2), with the three bleeds in parallel between them (XRb, 5.71 kOhm: 20, 10 and 40 kOhm). vt is
*     vdd25 less 0.125 V (XRt, rppd w=8u l=3.64u, 0.125 kOhm carrying the ten units; cml_buf's vt is 0.1225 V
*     below vdd25 with its XRt of 0.25 kOhm and its five units) decoupled by XCt as in cml_buf. In the same
*     scratch run the two lines' collectors on one node under one diode (no bleed) read 0.14 fF under the
*     buffer: the off collector's higher level shows, and the two nodes and the bleed are kept.
*   - The enable stage's conducting tail (XQe over XRee: cml_buf's XRee1 of 1.9 kOhm and the 0.35 kOhm of its
*     switch as one rppd of 2.25 kOhm) keeps vbcs's load at the buffer's 13 units; its collector hangs on a
*     10 kOhm rppd from vdd25 (XRce), which holds it at about vdd25 - 0.9 V: in cml_buf a cascode holds it a Vbe
*     below vt. Nothing of it reaches the phase.
*   What is left out: the latches, the enable stage's loads and cascodes, the output gate's upper level and the
*   output loads and lanes, all of which reach the phase only through the pairs' collectors and the followers.
*   The buffer in its enabled state is what the cell stands for (every bench that uses it has the buffers
*   enabled); disabled, cml_buf's pairs carry the same currents and its q is held.
* HBT instances: 12 (cml_buf: 29, and 5 MOS). The ring bench on ten of these and ten sampler_load in place of the
*   whole cells took 378 / 371 / 536 s of CPU at typical / slow / fast against 821 / 617 / 962 s (its header).
* Self-heating: kept (selft not set), as in cml_buf.
*
* Sizes. Every size is cml_buf's (its header gives the reasons), or the sum of the devices merged:
*   XQa1, XQa2 npn13G2 Nx=3: XQcm1 + XQcs2 + XQa1 and XQcm2 + XQcs1 + XQa2 of cml_buf, each Nx=1.
*   XQt1, XQt2 npn13G2v Nx=4 over rppd w=4u l=7.42u, XQt3 Nx=2 over w=2u l=7.42u: the ten units of XQtm (1), XQts
*     (3), XQto1 and XQto2 (3 each), at the unit's emitter density; npn13G2v is modelled for Nx 1 to 4.
*   XQu1, XQu2 npn13G2 Nx=3: the conducting transistors over the three pairs' collectors (Nx=1 each).
*   XRb rhigh w=0.5u l=1.74u (5.71 kOhm): XRbm, XRbs and XRbo in parallel (w=0.5u, l=6.1u, 3.05u, 12.2u).
*   XRt rppd w=8u l=3.64u (0.125 kOhm), XCt cap_cmim 14.1u x 14.1u (300 fF): vt for the ten units.
*   XQe npn13G2v Nx=1, XRee rppd w=1u l=8.3u, XRce rppd w=1u l=37u (10 kOhm).
* Ring-side load (the buf_load bench: signoff sim signoff/opphase.toml buf_load --corner typ, slow, fast; 2026-12-21;
*   transistor schematic; commit 630e6c3). The bench drives an enabled cml_buf on its lane and this cell from two
*   copies of the div_dummy bench's stand-in at 2.0 GHz and takes the charge into an input over a half-cycle over
*   its swing, over both halves of two successive periods. cml_buf / this cell, fF, first period, at the ring's
*   swing (412, 415, 413 mV at typical, slow, fast):
*     typical  inp rise 3.118 / 3.108, fall 2.968 / 2.959; inn rise 3.105 / 3.101, fall 2.955 / 2.953
*     slow     inp rise 4.005 / 4.013, fall 3.635 / 3.643; inn rise 4.008 / 4.010, fall 3.638 / 3.640
*     fast     inp rise 2.419 / 2.410, fall 2.365 / 2.353; inn rise 2.398 / 2.391, fall 2.343 / 2.339
*   and at the low swing (313, 315, 314 mV): inp rise 3.056 / 3.050, 4.076 / 4.039, 2.322 / 2.315; inn rise
*   3.043 / 3.039, 4.087 / 4.037, 2.360 / 2.355 (typical, slow, fast). The two periods agree within 0.014 fF. The
*   largest |this cell - cml_buf| over every figure of both swings (load_diff_max_ff): 0.011, 0.050 and 0.016 fF
*   at typical, slow and fast, against the 1 fF of the row buf_load_match; over the edge figures (the charge to
*   the half-cycle's mid-level only, edge_diff_max_ff): 0.046, 0.098 and 0.041 fF. The largest difference is at
*   slow and the low swing, where this cell reads up to 1.2% under the buffer. The buf bench's load_inp_ff (cml_buf
*   of commit f8108da on the buf bench's stand-in, its header) is 3.113, 3.947 and 2.437 fF.
* Power: 13 units from vdd25, 3.203 / 2.742 / 3.750 mW at typical / slow / fast (the bench's power_mw, the runs
*   above), the buffer's from vdd25 3.206 / 2.739 / 3.754 mW in the same runs.
* Breakdown: worst Vce of each HBT over the bench's runs (both swings from the operating point, and an idle run with
*   the stand-ins stopped: both inputs at vdd25), typical / slow / fast, the runs above; (v): npn13G2v:
*     XQi1 1.01 / 0.92 / 1.07 V, XQi2 1.01 / 0.92 / 1.07 V, XQsi1 (v) 1.52 / 1.46 / 1.60 V,
*     XQsi2 (v) 1.52 / 1.46 / 1.60 V, XQa1 0.86 / 0.78 / 0.90 V, XQa2 0.86 / 0.78 / 0.91 V,
*     XQt1, XQt2, XQt3 (v) 0.71 / 0.71 / 0.75 V, XQu1 0.83 / 0.77 / 0.87 V, XQu2 0.84 / 0.78 / 0.87 V,
*     XQe (v) 1.43 / 1.30 / 1.56 V.
*   The largest npn13G2 is 1.07 V (XQi1, fast), under the architecture's 1.4 V; the largest npn13G2v 1.60 V
*   (XQsi1, fast), under its card's 2.2 V.
* Wire loads (estimate): Cwa1, Cwa2 as cml_buf's (the cell must load like it); dropped once both are drawn.
.subckt buf_load inp inn vbcs vdd25 vss
* --- input followers: cml_buf's
XRci  vdd25 ci vss rppd w=1u l=2.78u
XCci  vdd25 ci cap_cmim w=14.1u l=14.1u
XQi1  ci inp aip vss npn13G2 Nx=1
XQi2  ci inn ain vss npn13G2 Nx=1
XQsi1 aip vbcs esi1 vss npn13G2v Nx=1
XRsi1 esi1 vss vss rppd w=1u l=7.42u
XQsi2 ain vbcs esi2 vss npn13G2v Nx=1
XRsi2 esi2 vss vss rppd w=1u l=7.42u
* --- the three pairs that aip/ain drive, as one pair on their ten units
XQa1  cp aip t vss npn13G2 Nx=3
XQa2  cn ain t vss npn13G2 Nx=3
XQt1  t vbcs et1 vss npn13G2v Nx=4
XRt1  et1 vss vss rppd w=4u l=7.42u
XQt2  t vbcs et2 vss npn13G2v Nx=4
XRt2  et2 vss vss rppd w=4u l=7.42u
XQt3  t vbcs et3 vss npn13G2v Nx=2
XRt3  et3 vss vss rppd w=2u l=7.42u
* --- the pairs' collectors a Vbe below vt, with the stages' bleeds between the two lines
XRt   vdd25 vt vss rppd w=8u l=3.64u
XCt   vdd25 vt cap_cmim w=14.1u l=14.1u
XQu1  vt vt cp vss npn13G2 Nx=3
XQu2  vt vt cn vss npn13G2 Nx=3
XRb   cp cn vss rhigh w=0.5u l=1.74u
* --- the enable stage's conducting tail (vbcs's load)
XQe   ce vbcs ee vss npn13G2v Nx=1
XRee  ee vss vss rppd w=1u l=8.3u
XRce  vdd25 ce vss rppd w=1u l=37u
* --- estimated wire loads: aip/ain's, as cml_buf's
Cwa1 aip vss 3f
Cwa2 ain vss 3f
.ends buf_load
