* sampler_load: the load of mpd_sampler's input alone (its master latch), on the samplers' clock, for benches whose
* subject is the ring and in which the ten samplers are only its loads; never in the top
*
* Ports: inp inn | ckp ckn | vbcs | vdd25 vss
*   inp, inn : the ring phase pk and p(k+5), CML, high level near vdd25
*   ckp, ckn : the sampling clock from ref2cml, as mpd_sampler's
* Bias pin: vbcs (the CML tail base bias). The cell takes mpd_sampler's tails (the master's 1.5-unit emitter
*   resistor under XQtd and XQtm, the slave's unit XQts), so vbcs's load is the sampler's.
* No output: no q. It stands where a bench needs a ring phase pair loaded as an mpd_sampler loads it, with its
*   clock held or running (the ring bench and the jitter bench's ring deck hold it low); its load bench
*   (benches/sampler_load.sp) holds its input load to the sampler's with the clock low, high and at both edges.
*
* Topology. The phase drives only the master's data pair (XQm1, XQm2, on its own always-on tail XQtd), whose
*   collectors go to the taps an/ap on the master's loads; the taps' level is the load's only tie to the clock
*   (mpd_sampler's header: tracking, the regeneration tail's current is split into both loads; holding, it goes
*   to one side, and the taps move by 28 mV). So the master latch is kept whole, device for device and size for
*   size (XQtd, XQm1, XQm2, XQtm, XRtm, XQcm1, XQcm2, XQk1, XQk2, XQcm3, XQm3, XQm4, XRe3, XRe4, XRa1, XRa2, XRm1,
*   XRm2, and the latch nodes' wire estimates Cwm1, Cwm2): the data pair and its tail set the load, the loads
*   and the regeneration tail set the taps, and the latch pair and its degeneration set which tap moves when
*   the clock holds, as the sampler decides.
*   - Left out: the slave latch, its clock pair and the CML-to-CMOS stage. The slave's data pair hangs on the
*     latch nodes mp/mn (its bases' junctions load them) and its clock pair on ckp/ckn (one unit of base a
*     side of the sampler's three); neither reaches the phase but through mp/mn and the taps.
*   - The slave's tail (XQts over XRts, mpd_sampler's) is kept for vbcs's load: its base current is the
*     sampler's (vbcs also sets the ring's swing reference, whose current shows in the ring's frequency); its
*     collector hangs on a 10 kOhm rppd from vdd25 (XRcs), which holds it about 1.0 V below vdd25 (in the
*     sampler the slave's clock pair holds it a Vbe below the clock).
*   - Held clock (the ring bench and the jitter ring deck: ref low, ckp low, ckn high): the master tracks, as
*     in the sampler.
* HBT instances: 12 (mpd_sampler: 18, and 8 MOS and 4 rhigh). The ring bench on ten of these and ten buf_load in
*   place of the whole cells took 378 / 371 / 536 s of CPU at typical / slow / fast against 821 / 617 / 962 s (its
*   header).
* Self-heating: kept (selft not set), as in mpd_sampler.
* Sizes: every size is mpd_sampler's (its header gives the reasons); XRcs rppd w=1u l=37u (10 kOhm).
* Ring-side load (the sampler_load bench: signoff sim signoff/opphase.toml sampler_load --corner typ, slow, fast;
*   2026-12-21; transistor schematic; commit 630e6c3). The bench drives mpd_sampler (q on a logic input) and this
*   cell from copies of the div_dummy bench's stand-in at 2.0 GHz, both on ref2cml's clock from refbuf, and takes
*   the charge into an input over a half-cycle over its swing, both halves of two periods, in four windows: the
*   clock low (track), high (hold) and at its rising and falling edges. mpd_sampler / this cell, fF, first
*   period, at the ring's swing (405, 407, 406 mV at typical, slow, fast):
*     typical  track: inp rise 4.558 / 4.561, fall 4.516 / 4.519; hold: inp rise 4.554 / 4.555, inn rise
*              4.570 / 4.576
*     slow     track: inp rise 5.162 / 5.165, fall 5.059 / 5.062; hold: inp rise 5.154 / 5.155, inn rise
*              5.176 / 5.184
*     fast     track: inp rise 3.977 / 3.979, fall 3.961 / 3.964; hold: inp rise 3.975 / 3.976, inn rise
*              3.986 / 3.991
*   At the clock's rising edge (the masters regenerate; the sampler's half-cycles read 4.44 to 4.69 fF at
*   typical, 4.97 to 5.17 at slow, 3.89 to 4.09 at fast) the cell reads within 0.018, 0.061 and 0.029 fF of the
*   sampler; at the low swing (308, 310, 308 mV) within 0.024, 0.090 and 0.006 fF: the sampler's slave, left
*   out, loads its master's latch nodes, and this cell's master regenerates a little differently. The largest
*   |this cell - mpd_sampler| over every figure of both swings and every window (load_diff_max_ff): 0.024,
*   0.090 and 0.029 fF at typical, slow and fast, against the 1 fF of the row sampler_load_match; over the edge
*   figures (edge_diff_max_ff): 0.030, 0.126 and 0.076 fF. Both masters decide alike at the edge (mp - mn at
*   44 ns: -265.9 / -266.2, -264.4 / -265.0, -266.9 / -267.0 mV). The sampler bench's load_q_hold_fc (its
*   header) is 1.441, 1.650 and 1.249 fC on its 0.3 V stand-in.
* Power: 0.654 / 0.564 / 0.761 mW from vdd25 at typical / slow / fast (the bench's power_mw, the runs above); the
*   sampler's dividers and comparator are left out with its slave.
* Breakdown: worst Vce of each HBT over the bench's runs (from 40 ns, the bias settled, to the end, with an idle end
*   with the stand-ins stopped: both inputs at vdd25), typical / slow / fast, the runs above; (v): npn13G2v:
*     XQtd (v) 1.54 / 1.49 / 1.62 V, XQm1 0.85 / 0.78 / 0.91 V, XQm2 0.83 / 0.75 / 0.88 V,
*     XQtm (v) 0.74 / 0.68 / 0.82 V, XQcm1 1.14 / 1.16 / 1.13 V, XQcm2 1.14 / 1.16 / 1.13 V,
*     XQk1 0.66 / 0.58 / 0.71 V, XQk2 0.78 / 0.68 / 0.83 V, XQcm3 1.03 / 1.05 / 1.02 V,
*     XQm3 0.85 / 0.77 / 0.89 V, XQm4 0.84 / 0.70 / 0.89 V, XQts (v) 1.36 / 1.24 / 1.49 V.
*   The largest npn13G2 is 1.16 V (XQcm1/XQcm2, slow), under the architecture's 1.4 V; the largest npn13G2v
*   1.62 V (XQtd, fast), under its card's 2.2 V (mpd_sampler's header: 1.18 and 1.59 V).
* Wire loads (estimate): the latch nodes' 2 fF each, as mpd_sampler's; dropped once both are drawn.
.subckt sampler_load inp inn ckp ckn vbcs vdd25 vss
* --- master latch: mpd_sampler's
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
* --- the slave's tail (vbcs's load), its collector on a resistor
XQts  ts vbcs ets vss npn13G2v Nx=1
XRts  ets vss vss rppd w=1u l=7.42u
XRcs  vdd25 ts vss rppd w=1u l=37u
* --- estimated wire loads: the latch nodes', as mpd_sampler's
Cwm1 mp vss 2f
Cwm2 mn vss 2f
.ends sampler_load
