* v2i_int: the integral node's voltage to a current into the ring's tail mirror (ictl)
*
* Ports: vint | ictl | vdd25 vdd12 vss
*   vint : the integral node (cp_int, lf), 0.30 to 0.90 V; a gate, no current
*   ictl : current out of vdd25 into the ring's tail-mirror diode, rising with vint
* Bias pins: none of the bias block's. vdd12 sets the input device's cascode (see below); no current is
*   drawn from it but that of the cascode's bias string.
*
* Topology. A source-degenerated sg13_lv_nmos (XMI, gate on vint, rppd XRs to vss) turns vint into a
*   drain current; an sg13_hv_nmos cascode (XMC) takes it up to a 1:1 sg13_hv_pmos mirror (XMPd, XMPo)
*   on vdd25, whose output is ictl. The cascode's gate bc is vdd12 plus the Vgs of a diode-connected
*   sg13_hv_nmos (XMD, fed by rhigh XRb from vdd25): XMC's own Vgs at its larger current is above XMD's,
*   so XMI's drain sits below vdd12 whatever vint, the supplies or the corner: the lv device never sees
*   more than its 1.2 V supply (0.96 V at vint 0.6 V, 1.10 V at vint 0.3 V at typical, the v2i bench's
*   vin_drain_max_v).
*   A rising vint raises ictl and the ring's frequency. v2i_prop adds its current into the same node.
*
* Sizes.
*   XMI sg13_lv_nmos 20u/0.5u (ng=4): an lv device, so that it still conducts at vint 0.30 V (4.1 uA
*     at typical; Vth about 0.31 V); wide, so that its 1/gm (3.0 kOhm at 14 uA) is small against the
*     21.7 kOhm degeneration and the gain is mostly the rppd's; 0.5u long (about four times the
*     minimum) for lower flicker noise and output conductance, as a ring's control path wants.
*   XRs rppd w=0.5u l=42.5u (21.7 kOhm): sets the gain. The v2i bench gives gint 35.6 uA/V at vint
*     0.6 V (1/(Rs + 1/gm), less the body effect of XMI's source at 0.31 V) and 14.3 uA there; 4.1 to
*     25.1 uA over 0.30 to 0.90 V at typical. With v2i_prop's 60 uA at its zero, ictl moves from about
*     64 to 85 uA over vint's range, which is each band's range of the ring.
*   XMC sg13_hv_nmos 2u/0.9u, XMD 8u/0.9u: XMD runs 3.1 uA at four times XMC's width, so XMC's Vgs
*     exceeds XMD's by about 0.24 V at 14 uA: the drain of XMI sits that far below vdd12.
*   XRb rhigh w=0.5u l=35u: about 3 uA from vdd25 into XMD (bc 2.14 V at typical).
*   XMPd, XMPo sg13_hv_pmos 2u/0.5u, 1:1: Vsg about 1.07 V at 14 uA, so the mirror stays saturated
*     with ictl at the ring's diode voltage (about 0.9 V); 0.5u long for the mirror's matching and
*     output resistance.
*   Junctions: as/ad/ps/pd from the kit's layout rule (ng=1: w*0.34u; XMI and XMD by the even-ng rule).
* Power: 14 uA (ictl itself, at vint 0.6 V) and 3 uA (the cascode's bias string) from vdd25, about
*   0.04 mW at typical; the bias string's 3 uA ends in vdd12, which supplies nothing.
* Wire loads (estimate, Metal1/Metal2 at 0.1 fF/um): nd, ns 10 um (1 fF each); bc 20 um (2 fF); nc, the
*   mirror's gate line, 20 um (2 fF). vint's route from the pumps is in the top (10 fF); ictl's route to
*   the ring is in the ring's own wire load. Plain capacitors Cw*, dropped once the cell is drawn.
.subckt v2i_int vint ictl vdd25 vdd12 vss
* --- input: degenerated lv nmos and its cascode
XMI nd vint ns vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XRs ns vss vss rppd w=0.5u l=42.5u
XMC nc bc nd vss sg13_hv_nmos w=2u l=0.9u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- cascode bias: vdd12 plus one hv nmos Vgs
XRb vdd25 bc vss rhigh w=0.5u l=35u
XMD bc bc vdd12 vss sg13_hv_nmos w=8u l=0.9u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* --- output mirror to ictl
XMPd nc nc vdd25 vdd25 sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPo ictl nc vdd25 vdd25 sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- estimated wire loads
Cwnd nd vss 1f
Cwns ns vss 1f
Cwbc bc vss 2f
Cwnc nc vss 2f
.ends v2i_int
