* cp_prop: the proportional charge pump into vprop, I_prop = 4 uA x (4 + pc), pc = pc3..pc0
*
* Ports: up upb dn dnb hold pc0 pc1 pc2 pc3 vprop vcm | ib_prop | vdd12 vss
*   up/upb, dn/dnb  complementary pairs from the pfd; up high sources I_prop into vprop (raising it
*                   against vcm), dn high sinks it
*   hold            1.2 V CMOS from the logic, as cp_int's: high steers both currents to the dummy side
*                   (vcm) whatever up and dn, so vprop rests on vcm through lf's rp while the reference is
*                   lost and while the logic forces the taps with the loop open
*   pc0..pc3        1.2 V CMOS code from the logic (static while the loop runs): 16 uA at pc = 0 to
*                   76 uA at pc = 15, 48 uA at the nominal pc = 8
*   vprop           the proportional node, within vcm +-0.2 V
*   vcm             0.60 V from the bias block; the dummy side of the steering returns here
* Bias pin: ib_prop, into which the bias block sinks 10 uA: the drain of this block's cascoded sg13_lv_pmos
*   diode (XMpd under its cascode XMpdc) and the gate of every source.
*
* Topology. Current steering as in cp_int: the sources stay on and transmission gates driven by the
*   complementary pfd outputs steer them either to vprop or to vcm (the dummy side: vprop sits at vcm
*   on average, so the nodes ps and ns hardly move when they switch). The source is a fixed 16 uA
*   (four 4 uA units) and four binary groups of 1, 2, 4, 8 units; each group's source gates are switched
*   statically by its pc bit: a transmission gate to the bias (ib_prop, or vbn) when the bit is
*   high, a switch to the rail (off) when it is low. The sink is the same in NMOS.
*   Cascodes. Each source group (pa, pa0..pa3) feeds ps through its own PMOS cascode (gate vcp), each sink
*   group (na, na0..na3) ns through its own NMOS cascode (gate vcn), each cascode the size of its group, so
*   every unit's drain sits at the same voltage whatever the code. Without them (the cell of 6ba2484) the
*   sources' and sinks' drains moved with vprop during a pulse (about 90 mV at pc = 15 in 2 ns on lf's cp, 20 mV
*   at pc = 0) and with the switches' drop, which both grow with the code's current: the current fell by
*   the units' output conductance times an excursion proportional to the current, so the larger codes lost the
*   most and the small bits read 8.6% above their binary share at typical (the failure note "cp_prop: the trim
*   compressed at the larger codes").
*   The diode is cascoded the same way (its gate on its cascode's drain), so the sources copy it at the drain
*   voltage they work at. The cascode gates come from the block's own diode branches: vcp from a PMOS diode
*   (0.5u/1u) fed 2 uA by an NMOS copy of nb, vcn from an NMOS diode (0.25u/3.5u) fed 2 uA by a PMOS unit on
*   ib_prop; their W/L are a tenth and a fiftieth of the cascodes', so the sources keep 0.15 to 0.16 V across
*   them and the sinks 0.10 to 0.20 V (typical, slow, fast; static test below). Each cascode gate has
*   0.5 pF (cap_cmim, to vdd12 and to vss): a diode's 1/gm alone let ps and ns pull the gates through the
*   cascodes' Cgd, and the pump's output admittance at pc = 8 then rose and fell between 10 and 100 MHz
*   (a small-signal test of the cell alone at typical, pc = 8, dn on, ngspice, 2026-12-21: 22 to 94 fF into vprop
*   without the capacitors, in a variant with vcn's diode 2.5u long; 24 to 26 fF with them, this netlist).
*   Headroom at slow (vdd12 1.14 V, vcm 0.57 V): vprop at vcm + 0.2 V leaves the PMOS cascode 0.15 V at
*   pc = 15 (pa 0.99 V, ps 0.84 V), vprop at vcm - 0.2 V the NMOS cascode 0.13 V (ns 0.31 V, na 0.18 V).
*   Matching: a replica unit (one 4 uA PMOS and one NMOS, each under its cascode, with always-on copies of the
*   steering gate scaled to its current) has its middle node r held at vcm by amplifier A2, which sets vbn;
*   every sink unit then carries its source unit's current, and with the cascodes the sink and source match
*   whatever the switches drop at each code (the cell of 6ba2484: the sink 3.5% stronger than the source at
*   pc = 0 at slow; its replica's switches, scaled for 48 uA, drop more than the main ones at 16 uA, so without
*   cascodes the replica's units worked at other drain voltages than the main ones at pc = 0).
*   A2 is the same complementary amplifier as cp_int's (vcm moves with vdd12 over the corners), 1 uA tails,
*   2 pF (cap_cmim) on vbn.
*   Start: A2 slews its 2 pF with 1 uA, about 0.5 V/us, so after ib_prop arrives vbn took about 1 us to reach its
*   0.43 V, and until then the sources ran with the sinks off and put up to 48 uA (pc = 8) into vcm through the
*   dummy side. Mvh (sg13_hv_nmos 2u/0.45u, drain vdd12, gate r, source vbn) is a slew helper: with the sinks
*   off the replica's node r sits near vdd12 and Mvh charges vbn until vbn is within a threshold of r, which is
*   below vbn's value at every corner (the hv device's threshold with its body at vss), so it never carries vbn
*   past it and A2 finishes. At the operating point r - vbn is 0.17 to 0.24 V, far under the hv threshold: Mvh's
*   leakage moves no node by more than 0.1 uV (an op of the cell with and without it, ideal 10 uA into
*   ib_prop, the three corners; a deck written for this design, not in the project), so it adds no offset and
*   no noise. From a supply ramp vbn then reaches 0.42 V by 80 ns at typical, 50 ns after ib_prop arrives, where it
*   took 300 ns to 0.41 V without Mvh (the bias block with the top's vbcs load, both pumps and the loop filter;
*   a deck written for this design, not in the project). The pump bench's rows moved with Mvh in place
*   (pump_trim 0.5525 -> 0.6273%, pump_match 1.287 -> 1.177% at typical) and by as much with an Mvh of
*   0.15u/10u that conducts nothing (0.6443%, 1.419%): the bench's resolution, not the cell's (signoff sim of the
*   pump bench at typ on 0bbd6f7, on f594a08, and on a copy of f594a08 with the small Mvh that is not in the
*   project, 2026-12-21, schematic).
*   Hold: the four switch drivers are gates, gpi = NAND(up, holdb), gpdum = NOR(upb, hold), gni =
*   NOR(dnb, hold), gndum = NAND(dn, holdb), holdb from one inverter. hold high keeps gpi high and gni low
*   (both vprop switches open) and gpdum low and gndum high (both dummy switches closed), so the source
*   and sink both run into vcm and their difference (the pump's mismatch, a few uA at most) is all that
*   vcm sees. Without it, a reference that stops leaves the pfd pumping on fb edges alone: in the first
*   loop run vprop fell 405 mV and the ring ran 8% slow within 70 ns of the last reference edge. hold
*   is static; the series device on the hold input sits at the rail end of each stack, so the pfd's
*   edges see one device's delay and the internal node is charged already.
*
* Sizes. Units of 2 uA, L = 0.26u (twice minimum): PMOS 1u, NMOS 0.5u. Diode 5 units (10 uA);
*   fixed part 8 units; pc0..pc3 2, 4, 8, 16 units; replica 2 units. A2 tails 0.5u PMOS, 0.25u NMOS.
*   Cascodes, one per unit of their group: PMOS 0.6u/0.13u, NMOS 0.5u/0.13u. Their drains on ps and ns are
*   charged through vprop's excursion during a pulse and that charge never reaches vprop, the same fraction of
*   the current at every code (a gain error, which the trim's shares do not see, and an up/dn mismatch where ps
*   and ns differ): in a 30 mV/ns ramp of vprop at pc = 8, 2u cascodes lost 5.9% (up) and 7.2% (dn) of the
*   current at typical (a deck written for this design, the cell alone with vprop ramped, ngspice, 2026-12-21,
*   schematic), these lose 2.9% and 2.7% (the cell of 6ba2484: 6.8 and 5.7%); narrower cascodes need
*   more gate drive and leave the sources and sinks less (static test below).
*   Steering gates NMOS 3u, PMOS 6u (L = 0.13u) for up to 76 uA; replica gates 0.25u/0.5u (1/12,
*   the replica's 4 uA to the nominal 48 uA). Bit switches and inverters: minimum-width single fingers.
*   Switch drivers: each gate has the pull-down and pull-up of the 0.6u/1.2u inverter it replaces (NAND: two
*   1.2u NMOS in series, 1.2u PMOS; NOR: 0.6u NMOS, two 2.4u PMOS in series), so the steering switch and its
*   dummy still switch together: the pump bench's prop_steer_skew_ps, the largest time between a steering
*   switch's gate and its dummy's, is 3.9 ps at typical, and each gate switches 50 ps after the pfd's output
*   (prop_drive_ps; the three corners' figures below); the cell of 6ba2484's of 2026-12-19 were 4.1, 5.4, 3.4 ps
*   and 50, 73, 37 ps.
* Static test (not a bench of the project: a deck written for this design, the cell alone with an ideal 10 uA
*   into ib_prop, vcm = vdd/2, vprop forced, up or dn held on; ngspice, 2026-12-21, schematic, this netlist):
*   at vprop = vcm up/dn 16.07/16.12 uA at pc = 0, 20.08/20.13 at pc = 1, 75.91/75.90 at pc = 15 at typical
*   (16.01/16.06, 20.00/20.05, 75.43/75.56 slow; 16.13/16.18, 20.16/20.21, 76.35/76.23 fast); up/dn mismatch
*   within 0.32% at vcm and within 2.8% over vcm +- 0.2 V (pc = 0 at fast, vcm - 0.2 V; 1.95 typical, 1.88 slow);
*   the earlier cell in the pump bench's held runs of 2026-12-19 read 2.5, 4.7 and 2.2% at vcm and 11.2, 10.7 and
*   14.7% over the range.
* Figures (pump bench, `signoff sim signoff/opphase.toml pump --corner X`, 2026-12-21, schematic, this netlist as
*   committed in c37527c; typical / slow / fast). pump_trim's trim_err_pct 0.55 / 0.61 / 0.94 (pc = 1, 2, 1, each
*   positive; the cell of 6ba2484 read 8.59 / 7.35 / 11.86, the same day); pump_match's mismatch_pct 1.29 / 0.87 /
*   2.19 (cp_int at vint 0.6 V, -1.29; cp_int at 0.3 V, -0.87; cp_prop at pc = 0, +2.19), cp_prop's own largest
*   +1.12 / +0.78 / +2.19 (each at pc = 0; 6ba2484: -3.49 at slow, pc = 0). Up and dn currents into lf as the pfd
*   pulses them (charge per pulse over 1 ns of width): pc = 0 15.36/15.19, 14.61/14.49, 16.55/16.19 uA; pc = 8
*   46.10/45.75, 43.75/43.67, 49.59/48.61 uA; pc = 15 72.83/72.45, 69.14/69.12, 78.33/76.71 uA (ip_pcN_up_ua,
*   ip_pcN_dn_ua; pc = 1, 2, 4 there too). They sit below the static test's by the drain charge above (about 3%)
*   and by the bias block's current at the corner, which cp_int's pulsed mean follows as well (20.04 / 18.49 /
*   22.30 uA at vint 0.6 V against its 20). Hold: vprop within 0.43 mV of vcm (0.88, 0.16) after 88 ns of up held
*   high under hold (hold_vprop_mv). Steering: prop_steer_skew_ps 3.94 / 5.58 / 3.39, prop_drive_ps 50.2 / 73.0 /
*   36.9. CPU time of the three runs 607 / 613 / 502 s (user time of the signoff command, 8 cores carrying about
*   ten runs).
* HBTs: none. Power: 93 uW from vdd12 at typical and pc = 8 with the pfd pulsing each cycle (82 slow, 108 fast;
*   the pump bench's p_cpp_uw, the runs above; 91, 78, 111 with the cell of 6ba2484), the 10 uA of the bias diode
*   and the cascode gates' two 2 uA branches included.
* Junctions: as/ad/ps/pd from the kit's layout rule (single finger; m = k for k units).
* Wire loads (estimate, 0.1 fF/um): ps and ns run past 38 cascodes, 30 um: 3 fF each; pa and na (the fixed
*   part's source and sink drains) 30 um: 3 fF; vbn and vbp to every unit's gate switch, 50 um: 5 fF; vcp and
*   vcn to 40 cascode gates, 50 um: 5 fF; vprop inside the block 50 um: 5 fF; r 2 fF; holdb to the two NAND
*   gates 20 um: 2 fF.
*   Plain capacitors Cw*: the parasitics a layout would add, dropped once the block is drawn.
.subckt cp_prop up upb dn dnb hold pc0 pc1 pc2 pc3 vprop vcm ib_prop vdd12 vss
* --- bias: the pmos diode on ib_prop (10 uA = 5 units of 2 uA), cascoded as the sources are (its gate on
*     the cascode's drain), and the cascode gates vcp and vcn from their own diodes
XMpd pd ib_prop vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpdc ib_prop vcp pd vdd12 sg13_lv_pmos w=0.6u l=0.13u m=5 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMpt2 t2p ib_prop vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpb nb ib_prop vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnb nb nb vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnt2 t2n nb vss vss sg13_lv_nmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMncp vcp nb vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdcp vcp vcp vdd12 vdd12 sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpcn vcn ib_prop vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdcn vcn vcn vss vss sg13_lv_nmos w=0.25u l=3.5u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* --- sources: base 4 x 4 uA, and pc0..pc3 = 1, 2, 4, 8 x 4 uA (units of 2 uA), each group with its cascode
XMps pa ib_prop vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpsc ps vcp pa vdd12 sg13_lv_pmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMns na vbn vss vss sg13_lv_nmos w=0.5u l=0.26u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnsc ns vcn na vss sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi0n pcb0 pc0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi0p pcb0 pc0 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMps0 pa0 gp0 vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpsc0 ps vcp pa0 vdd12 sg13_lv_pmos w=0.6u l=0.13u m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp0n gp0 pc0 ib_prop vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgp0p gp0 pcb0 ib_prop vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_p0 gp0 pc0 vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMns0 na0 gn0 vss vss sg13_lv_nmos w=0.5u l=0.26u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnsc0 ns vcn na0 vss sg13_lv_nmos w=0.5u l=0.13u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgn0n gn0 pc0 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn0p gn0 pcb0 vbn vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_n0 gn0 pcb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1n pcb1 pc1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1p pcb1 pc1 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMps1 pa1 gp1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpsc1 ps vcp pa1 vdd12 sg13_lv_pmos w=0.6u l=0.13u m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp1n gp1 pc1 ib_prop vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgp1p gp1 pcb1 ib_prop vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_p1 gp1 pc1 vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMns1 na1 gn1 vss vss sg13_lv_nmos w=0.5u l=0.26u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnsc1 ns vcn na1 vss sg13_lv_nmos w=0.5u l=0.13u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgn1n gn1 pc1 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn1p gn1 pcb1 vbn vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_n1 gn1 pcb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2n pcb2 pc2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2p pcb2 pc2 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMps2 pa2 gp2 vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpsc2 ps vcp pa2 vdd12 sg13_lv_pmos w=0.6u l=0.13u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp2n gp2 pc2 ib_prop vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgp2p gp2 pcb2 ib_prop vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_p2 gp2 pc2 vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMns2 na2 gn2 vss vss sg13_lv_nmos w=0.5u l=0.26u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnsc2 ns vcn na2 vss sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgn2n gn2 pc2 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn2p gn2 pcb2 vbn vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_n2 gn2 pcb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi3n pcb3 pc3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi3p pcb3 pc3 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMps3 pa3 gp3 vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpsc3 ps vcp pa3 vdd12 sg13_lv_pmos w=0.6u l=0.13u m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp3n gp3 pc3 ib_prop vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgp3p gp3 pcb3 ib_prop vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_p3 gp3 pc3 vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMns3 na3 gn3 vss vss sg13_lv_nmos w=0.5u l=0.26u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnsc3 ns vcn na3 vss sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgn3n gn3 pc3 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn3p gn3 pcb3 vbn vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_n3 gn3 pcb3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* --- switch drivers, gated by hold: gpi = NAND(up, holdb), gpdum = NOR(upb, hold), gni = NOR(dnb, hold),
*     gndum = NAND(dn, holdb); the static input (hold, holdb) sits at the rail end of each series stack
XMihn holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMihp holdb hold vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgpin1 gpi up gpis vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgpin2 gpis holdb vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgpip1 gpi up vdd12 vdd12 sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgpip2 gpi holdb vdd12 vdd12 sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgpdn1 gpdum upb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgpdn2 gpdum hold vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgpdp1 gpdum upb gpds vdd12 sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMgpdp2 gpds hold vdd12 vdd12 sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMgnin1 gni dnb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgnin2 gni hold vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgnip1 gni dnb gnis vdd12 sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMgnip2 gnis hold vdd12 vdd12 sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMgndn1 gndum dn gnds vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgndn2 gnds holdb vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgndp1 gndum dn vdd12 vdd12 sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgndp2 gndum holdb vdd12 vdd12 sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* --- steering switches; the dummy side returns to vcm
XMsu vprop gpi ps vdd12 sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMsud vcm gpdum ps vdd12 sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMsd vprop gni ns vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMsdd vcm gndum ns vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* --- replica (one 4 uA unit with its cascodes), its switches scaled to the nominal 48 uA
XMpr pr ib_prop vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMprc prc vcp pr vdd12 sg13_lv_pmos w=0.6u l=0.13u m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMr1 r vss prc vdd12 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2 r vdd12 nrc vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnrc nrc vcn nr vss sg13_lv_nmos w=0.5u l=0.13u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnr nr vbn vss vss sg13_lv_nmos w=0.5u l=0.26u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvh vdd12 r vbn vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- A2: replica amplifier (r to vcm)
XMb1 b1d r t2p vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2 vbn vcm t2p vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb3 b1d b1d vss vss sg13_lv_nmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMb4 vbn b1d vss vss sg13_lv_nmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMb5 b5d vcm t2n vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb6 b6d r t2n vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb7 b5d b5d vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb8 b6d b6d vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb9 vbn b6d vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb10 b10 b5d vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb11 b10 b10 vss vss sg13_lv_nmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMb12 vbn b10 vss vss sg13_lv_nmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* --- capacitors
XCc vbn vss cap_cmim w=36.5u l=36.5u
* --- estimated wire loads
Cwps ps vss 3f
Cwns ns vss 3f
Cwbn vbn vss 5f
Cwbp ib_prop vss 5f
Cwvp vprop vss 5f
Cwr r vss 2f
Cwhb holdb vss 2f
* --- the cascode gates' decoupling (kit capacitors; listed here, after the wire loads above and below, in
*     the order the runs of the header's figures had)
XCcp vcp vdd12 cap_cmim w=18.3u l=18.3u
XCcn vcn vss cap_cmim w=18.3u l=18.3u
* --- estimated wire loads, continued
Cwpa pa vss 3f
Cwna na vss 3f
Cwcp vcp vss 5f
Cwcn vcn vss 5f
.ends cp_prop
