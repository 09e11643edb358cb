* v2i_prop: the proportional path's voltage (vprop - vcm) to a current into the ring's tail mirror (ictl),
* with the fixed part of ictl
*
* Ports: vprop vcm | ictl | ib_v2i | vdd25 vss
*   vprop, vcm : the proportional node and its common mode (0.60 V, from bias); gates, no current
*   ictl       : current out of vdd25 into the ring's tail-mirror diode; rises with vprop - vcm
* Bias pin: ib_v2i, the bias block's 20 uA sink, taken from the diode XMPb.
*
* Topology. XMPb (sg13_hv_pmos diode on ib_v2i) sets three mirrors from vdd25: XMT1 and XMT2, the
*   two 20 uA tails of an sg13_hv_pmos pair (XM1 gate vprop, XM2 gate vcm) whose sources are joined
*   by the degeneration rppd XRg; and XMPc, a fixed 40 uA straight into ictl. Each pair device's
*   bulk is tied to its own source (no body effect on the pair's offset). The drains sink into
*   sg13_hv_nmos diodes (XMNa, XMNb); XMNo copies XM2's current, and a 1:1 sg13_hv_pmos mirror
*   (XMPd, XMPo) returns it into ictl. A rising vprop lifts sa, current flows through XRg from sa to
*   sb, XM2 carries more and ictl rises: vprop - vcm raises the ring's frequency, as vint does.
*   ictl here = 40 uA (XMPc) + 20 uA (XM2 at vprop = vcm) + gprop*(vprop - vcm).
*
* Sizes.
*   XRg rppd w=0.5u l=116u (59 kOhm) against 2/gm of the pair (15.5 kOhm at 20 uA): the gain is mostly
*     the resistor's and linear over the proportional node's swing. The v2i bench gives gprop 12.2 uA/V
*     at vprop = vcm and the same 12.2 uA/V over +-0.15 V (gprop_wide); 60.1 uA at vprop = vcm.
*   XM1, XM2 sg13_hv_pmos 16u/1u (ng=2): wide for gm (0.13 mS at 20 uA, weak to moderate inversion)
*     and long for flicker noise and matching; hv devices, as every MOS on vdd25 (sources at 1.52 V).
*   XMT1, XMT2, XMPb 1u/0.5u: 20 uA each; XMPc 2u/0.5u: 40 uA, the fixed part of ictl. It gives the
*     ring a tail current that vint and vprop only trim: with v2i_int's 4 to 25 uA, ictl spans about
*     64 to 85 uA over vint's range (each band's range of the ring), and vint and vprop move ictl by
*     gint/ictl = 0.48 /V and gprop/ictl = 0.16 /V of itself at the centre (typical, the v2i bench). In the
*     ring bench ictl is about 9 uA lower (65 uA at vint 0.6 V): the top's CML loads pull vbcs down by
*     36 mV, and ib_v2i, XMPc and the tails with it.
*   XMNa, XMNb, XMNo sg13_hv_nmos 2u/0.5u (diodes at 0.87 V); XMPd, XMPo sg13_hv_pmos 1u/0.5u, 1:1.
*   Junctions: as/ad/ps/pd from the kit's layout rule (ng=1: w*0.34u; XM1, XM2 by the even-ng rule).
* Power: 140 uA from vdd25 at typical (20 diode, 40 tails, 21 and 21 in the output mirror, 39 fixed),
*   0.35 mW; 60 uA of it is ictl itself, which the ring's tail-mirror diode takes.
* Wire loads (estimate, Metal1/Metal2 at 0.1 fF/um): sa, sb 20 um (2 fF each, XRg runs between them);
*   da, db, nc 10 um (1 fF each); ib_v2i's route from the bias block 100 um (10 fF, in the top's
*   estimate of the bias outputs). vprop's and vcm's routes are in the top; ictl's in the ring's own
*   wire load. Plain capacitors Cw*, dropped once the cell is drawn.
.subckt v2i_prop vprop vcm ictl ib_v2i vdd25 vss
* --- bias mirror: tails and the fixed current
XMPb ib_v2i ib_v2i vdd25 vdd25 sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT1 sa ib_v2i vdd25 vdd25 sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2 sb ib_v2i vdd25 vdd25 sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPc ictl ib_v2i vdd25 vdd25 sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- degenerated pmos pair
XRg sa sb vss rppd w=0.5u l=116u
XM1 da vprop sa sa sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM2 db vcm sb sb sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMNa da da vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNb db db vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- XM2's current back to ictl
XMNo nc db vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPd nc nc vdd25 vdd25 sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPo ictl nc vdd25 vdd25 sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- estimated wire loads
Cwsa sa vss 2f
Cwsb sb vss 2f
Cwda da vss 1f
Cwdb db vss 1f
Cwnc nc vss 1f
.ends v2i_prop
