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
* HBT instances: 12 (mpd_sampler: 18, and 8 MOS and 4 rhigh). CPU: the ring bench's runs on this cell (its
*   header).
* Self-heating: kept (selft not set), as in mpd_sampler.
* Sizes: every size is mpd_sampler's (its header gives the reasons); XRcs rppd w=1u l=37u (10 kOhm).
* Ring-side load (the sampler_load bench: signoff sim signoff/opphase.toml sampler_load --corner typ, slow,
*   fast): see the bench's header for the figures of each run; the largest |this cell - mpd_sampler| over every
*   half-cycle figure (load_diff_max_ff) is in that header, against the 1 fF that the project's row
*   sampler_load_match allows.
* Breakdown: worst Vce of each HBT over the bench's runs (the bench's vce figures; its header).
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
