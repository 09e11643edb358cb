* ref2cml: the 100 MHz 1.2 V CMOS reference to the CML clock of the ten mpd_samplers
*
* Ports: ref | ckp ckn | vbcs | vdd25 vdd12 vss
*   ref      : 1.2 V CMOS reference from refbuf
*   ckp, ckn : CML clock, ckp high while ref is high, about 0.35 V single-ended, at the samplers' clock level:
*              high about 0.8 V below vdd25 (the level of a follower's output), so a sampler's clock pairs sit
*              under its data pairs with no follower of their own
* Bias pin: vbcs (the CML tail base bias). The cell draws 34 units: the driver's 28 and one of the converter's
*   two 6-unit tails at a time.
*
* Topology.
*   Complementary drive: refa = ref after two sg13_lv inverters, refb = its inverse after one inverter and
*     an always-on pass gate, so the two cross within a few ps of each other.
*   Converter: two 6-unit npn13G2v tails (each two Nx=3 devices), each switched in its emitter leg by an
*     sg13_lv_nmos (gates refa, refb; the nmos sees less than 0.6 V), pull down xn or xp through 0.66 kOhm
*     rppd loads (0.4 V). The loads hang from a common shift resistor (1.3 kOhm, 0.8 V at the constant
*     600 uA) with a 1 pF cap_cmim to vdd25: xp/xn sit 0.8 V low, the level at which the driver's pair can
*     take them, and the cap holds that level through the moment of each edge when both tails are on or
*     both off. A first try with the same tails and no cap let both outputs jump 0.7 V at each edge (both
*     tails briefly off), which the driver passed on as a dent in ckp and ckn.
*   Driver: an npn13G2 pair (Nx=2) on 28 unit tails (seven Nx=4 npn13G2v tails on vbcs), 0.124 kOhm rppd
*     loads from a common 0.286 kOhm shift resistor: 0.35 V single-ended, 0.8 V below vdd25.
*   Every sampler sits on the one ckp/ckn pair of nets, so each sees the same edge; the drawn route is to
*     give the ten taps equal lengths (a tree), which this schematic's single node stands for.
*
* Breakdown (the architecture page, decisions of the second revision). The npn13G2 here, the driver pair,
*   stand at about 1.0 V collector-emitter (their collectors at the clock's level, their emitters one Vbe
*   below xp/xn). The tails are npn13G2v on vbcs, as the architecture page has every tail on vbcs; the
*   converter's, switched in their emitter legs, stand at 1.4 to 1.6 V (their collectors 0.8 V below vdd25),
*   under the model's vce_max of 2.2 V. npn13G2v is modelled for Nx = 1 to 4 (the kit's model file), so the
*   6-unit converter tails are two Nx=3 devices each and the driver's 28 units seven Nx=4 devices.
*   Worst Vce of each HBT, its corner and the run (ref2cml bench, from 52 ns on, the bias settled; transistor
*   schematic; 2026-12-20, the final bias block; (v): an npn13G2v):
*     XQA1 (v) 1.62 V fast, XQA2 (v) 1.62 V fast, XQB1 (v) 1.62 V fast, XQB2 (v) 1.62 V fast,
*     XQd1 1.07 V fast, XQd2 1.07 V fast, XQt1 .. XQt7 (v) 0.73 V fast.
*   While the bias block starts (the first 20 to 30 ns after the supplies' ramp at slow) the tails are off
*   with their bases near vss and their collectors pulled up: a run from 20 ns read 2.37 to 2.41 V on the
*   converter's tails and 2.12 V on the driver's at slow (the same bench).
*
* Sizes.
*   Driver current: the samplers' clock bases (ten samplers, three units of base a side each: XQcm1 and
*     XQcm2 or XQcm3, and one of the slave's clock pair), the 150 fF of route and the driver's own
*     collectors and resistors make about 370 fF a side; 0.124 kOhm gives a time constant near 45 ps. The
*     first cut counted two units a side per sampler and ran 24 units: its swing was 297 mV at typical and
*     259 mV at slow with the thirty it drives (the first loop's ref2cml bench), under the 300 mV it was
*     sized for. 28 units on the same loads: 2.8 mA x 0.124 kOhm = 0.35 V, a ratio of rppd, so that the swing
*     holds 300 mV with the resistor corners and the samplers' base currents; the shift resistor is
*     0.8 V / 2.8 mA = 0.286 kOhm (rppd w=7u l=7.42u).
*   Swing 0.35 V: it switches a sampler's clock pair fully (4 VT is about 0.1 V); 0.3 V at least at every
*     corner.
*   Converter: 6 units a side so that the driver pair's bases (about 40 fF with Nx=2 at 2.8 mA) move in
*     about 30 ps; the switches are 12u (ng=4) so their on-resistance is small against the emitter rppd
*     (w=3u l=6.4u a device, two to a switch).
*   Inverters 2u/4u: they drive the 12u switch gates (about 20 fF) in about 20 ps.
*   Junctions: single-finger MOS as/ad = w*0.34u, ps/pd = 2*(w+0.34u); the ng=4 switches by the kit's rule.
* Power: 34 units from vdd25, 8.39 mW at typical (the ref2cml bench's power_mw, 2026-12-20); vdd12 only the
*   inverters' switching at 100 MHz.
* Measured (ref2cml bench, ten samplers on ckp/ckn, the final bias block, from the edges at 62 to 72 ns,
*   2026-12-20, transistor schematic): the high level 790, 789 and 792 mV below vdd25 at typical, slow and fast;
*   the swing 345, 343 and 346 mV (at least 300 mV at every corner: the swing is now a ratio of rppd, the
*   unit current going as 1/R(rppd)); the slowest 20-80% edge (edge_ps) 79, 102 and 63 ps, ckp rising each
*   time (ckn rising 77, 99, 62; the falling edges 37 to 59 ps); ckp's and ckn's 50% times 5.7, 7.0 and 5.4 ps
*   apart at an edge (skew_ps); ref to the ckp - ckn crossing 126, 168 and 97 ps (delay_ps), 134, 182 and
*   101 ps falling; duty 50.5, 50.7 and 50.4%; power 8.39, 7.16 and 9.83 mW; vbcs_drift_mv -0.006, -0.079
*   and -0.005 across the window. With the first loop's bias block (2026-12-19) the swing was 343, 289 and
*   380 mV and the edge 123, 173 and 95 ps (failure note "ref2cml: a swing under 300 mV for the samplers it
*   drives").
* Wire loads (estimate, Metal1/Metal2 at 0.1 fF/um): ckp/ckn run about 300 um a side to the ten samplers,
*   with the pair side by side: 150 fF a side (the figure the specification's block plan gives), in this cell
*   because its driver is what sees it; xp/xn 30 um (3 fF). Plain capacitors Cw*, dropped once drawn.
.subckt ref2cml ref ckp ckn vbcs vdd25 vdd12 vss
* --- complementary drive
XMi1n r1 ref vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi1p r1 ref vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMi2n refa r1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi2p refa r1 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMi3n r2 ref vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi3p r2 ref vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtn refb vdd12 r2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtp refb vss r2 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- converter: two 6-unit tails switched in their emitter legs; xp high while ref is high
XQA1 xn vbcs ea1 vss npn13G2v Nx=3
XRA1 ea1 sa vss rppd w=3u l=6.4u
XQA2 xn vbcs ea2 vss npn13G2v Nx=3
XRA2 ea2 sa vss rppd w=3u l=6.4u
XMA  sa refa vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XQB1 xp vbcs eb1 vss npn13G2v Nx=3
XRB1 eb1 sb vss rppd w=3u l=6.4u
XQB2 xp vbcs eb2 vss npn13G2v Nx=3
XRB2 eb2 sb vss rppd w=3u l=6.4u
XMB  sb refb vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XRs1 vdd25 top1 vss rppd w=1.5u l=7.42u
XC1  vdd25 top1 cap_cmim w=25.8u l=25.8u
XRx1 top1 xp vss rppd w=3u l=7.42u
XRx2 top1 xn vss rppd w=3u l=7.42u
* --- driver: ckp high while xp is high
XQd1 ckn xp td vss npn13G2 Nx=2
XQd2 ckp xn td vss npn13G2 Nx=2
XQt1 td vbcs et1 vss npn13G2v Nx=4
XRt1 et1 vss vss rppd w=4u l=7.42u
XQt2 td vbcs et2 vss npn13G2v Nx=4
XRt2 et2 vss vss rppd w=4u l=7.42u
XQt3 td vbcs et3 vss npn13G2v Nx=4
XRt3 et3 vss vss rppd w=4u l=7.42u
XQt4 td vbcs et4 vss npn13G2v Nx=4
XRt4 et4 vss vss rppd w=4u l=7.42u
XQt5 td vbcs et5 vss npn13G2v Nx=4
XRt5 et5 vss vss rppd w=4u l=7.42u
XQt6 td vbcs et6 vss npn13G2v Nx=4
XRt6 et6 vss vss rppd w=4u l=7.42u
XQt7 td vbcs et7 vss npn13G2v Nx=4
XRt7 et7 vss vss rppd w=4u l=7.42u
XRs2 vdd25 top2 vss rppd w=7u l=7.42u
XRd1 top2 ckp vss rppd w=16u l=7.42u
XRd2 top2 ckn vss rppd w=16u l=7.42u
* --- estimated wire loads
Cwx1 xp vss 3f
Cwx2 xn vss 3f
Cwc1 ckp vss 150f
Cwc2 ckn vss 150f
.ends ref2cml
