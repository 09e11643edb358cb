* ref2cml: the 100 MHz 1.2 V CMOS reference to the CML clock of the ten mpd_samplers
*
* Ports: ref | ckp ckn | vbcs | vdd25 vdd12 vss
*   ref      : 1.2 V CMOS reference from refbuf
*   ckp, ckn : CML clock, ckp high while ref is high, about 0.3 V single-ended, at the samplers' clock level:
*              high about 0.8 V below vdd25 (the level of a follower's output), so a sampler's clock pairs sit
*              under its data pairs with no follower of their own
* Bias pin: vbcs (the CML tail base bias). The cell takes 30 unit tails.
*
* Topology.
*   Complementary drive: refa = ref after two sg13_lv inverters, refb = its inverse after one inverter and
*     an always-on pass gate, so the two cross within a few ps of each other.
*   Converter: two 6-unit npn13G2 tails, each switched in its emitter leg by an sg13_lv_nmos (gates refa,
*     refb; the nmos sees less than 0.6 V), pull down xn or xp through 0.66 kOhm rppd loads (0.4 V). The
*     loads hang from a common shift resistor (1.3 kOhm, 0.8 V at the constant 600 uA) with a 1 pF cap_cmim
*     to vdd25: xp/xn sit 0.8 V low, the level at which the driver's pair can take them, and the cap holds
*     that level through the moment of each edge when both tails are on or both off. A first try with the
*     same tails and no cap let both outputs jump 0.7 V at each edge (both tails briefly off), which the
*     driver passed on as a dent in ckp and ckn.
*   Driver: an npn13G2 pair (Nx=2) on 24 unit tails (three Nx=8 tails on vbcs), 0.124 kOhm rppd loads from
*     a common 0.33 kOhm shift resistor: 0.3 V single-ended, 0.8 V below vdd25.
*   Every sampler sits on the one ckp/ckn pair of nets, so each sees the same edge; the drawn route is to
*     give the ten taps equal lengths (a tree), which this schematic's single node stands for.
*
* Sizes.
*   Driver current: the samplers' clock bases (ten times two, about 6 fF each), the 150 fF of route and the
*     driver's own collectors and resistors make about 250 fF a side; 0.124 kOhm gives a time constant near
*     30 ps, and with the converter's edge the 20-80% edges at the samplers are the ref2cml bench's figures:
*     57 to 79 ps at typical (ckp - ckn crossing 111 ps after ref), 65 ps at fast, 99 ps at slow.
*   Swing 0.3 V: it switches a sampler's clock pair fully (4 VT is about 0.1 V) at 3/4 of the current a
*     0.4 V swing would take.
*   Converter: 6 units a side so that the driver pair's bases (about 40 fF with Nx=2 at 2.4 mA) move in
*     about 30 ps; the switches are 12u (ng=4) so their on-resistance is small against the 0.43 kOhm
*     emitter rppd.
*   Inverters 2u/4u: they drive the 12u switch gates (about 20 fF) in about 20 ps.
*   Junctions: single-finger MOS as/ad = w*0.34u, ps/pd = 2*(w+0.34u); the ng=4 switches by the kit's rule.
* Power: 30 units from vdd25, about 3.0 mA and 7.5 mW at typical (the ref2cml bench's power_mw); vdd12 only
*   the inverters' switching at 100 MHz.
* Measured (ref2cml bench, ten samplers on ckp/ckn): the high level 0.80 V below vdd25 at typical (0.70 V at
*   slow, 0.87 V at fast); the swing 297 mV at typical, 259 mV at slow and 327 mV at fast, the slow corner's
*   under the 300 mV of the design (the samplers still resolve there, sampler bench); ckp's and ckn's 50%
*   times 12 to 13 ps apart at an edge (the falling side is the slower), duty 50.4 to 50.7%.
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
XQA  xn vbcs ea vss npn13G2v Nx=6
XRA  ea sa vss rppd w=6u l=6.4u
XMA  sa refa vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XQB  xp vbcs eb vss npn13G2v Nx=6
XRB  eb sb vss rppd w=6u l=6.4u
XMB  sb refb vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XRs1 vdd25 top1 vss rppd w=1.5u l=7.42u
XC1  vdd25 top1 cap_cmim w=25.8u l=25.8u
XRx1 top1 xp vss rppd w=3u l=7.42u
XRx2 top1 xn vss rppd w=3u l=7.42u
* --- driver: ckp high while xp is high
XQd1 ckn xp td vss npn13G2 Nx=2
XQd2 ckp xn td vss npn13G2 Nx=2
XQt1 td vbcs et1 vss npn13G2v Nx=8
XRt1 et1 vss vss rppd w=8u l=7.42u
XQt2 td vbcs et2 vss npn13G2v Nx=8
XRt2 et2 vss vss rppd w=8u l=7.42u
XQt3 td vbcs et3 vss npn13G2v Nx=8
XRt3 et3 vss vss rppd w=8u l=7.42u
XRs2 vdd25 top2 vss rppd w=6u l=7.42u
XRd1 top2 ckp vss rppd w=16u l=7.42u
XRd2 top2 ckn vss rppd w=16u l=7.42u
* --- estimated wire loads
Cwx1 xp vss 3f
Cwx2 xn vss 3f
Cwc1 ckp vss 150f
Cwc2 ckn vss 150f
.ends ref2cml
