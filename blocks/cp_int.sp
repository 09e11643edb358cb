* cp_int: the integral charge pump, 20 uA into and out of vint, current steering, with holdover
*
* Ports: up upb dn dnb hold vint | ib_int | vdd12 vss
*   up/upb, dn/dnb  complementary pairs from the pfd; up high sources I_int into vint, dn high sinks it
*   hold   high opens both output switches (holdover): vint then floats on the loop filter's C_int
*   vint   the integral node, compliance 0.30 to 0.90 V
* Bias pin: ib_int, the drain and gate of this block's sg13_lv_pmos diode, into which the bias block
*   sinks 10 uA.
*
* Topology. The source (PMOS, 20 uA) and the sink (NMOS) stay on; transmission gates driven by the
*   complementary pfd outputs steer each either to vint or to a dummy node dum. A unity-gain follower
*   (A1) holds dum at vint, so the source and sink drains (ps, ns) do not move when they are switched
*   and share no charge with vint. Each steering switch is a transmission gate (NMOS gate up, PMOS gate
*   upb, and so on): an NMOS or PMOS switch alone does not pass 20 uA over 0.3 to 0.9 V at 1.14 V with
*   the kit's body effect, and the gate pair's opposite charge injections partly cancel.
*   hold: a transmission gate in series on each vint side (open when hold is high) and one across each
*   dummy side (closed when hold is high), so that in hold both currents flow to dum. The dummy paths
*   carry an always-on transmission gate in place of the vint side's hold gate, so both paths drop the same.
*   Matching over the compliance range: the NMOS sink at L = 0.26u changes its current by half over
*   0.3 to 0.9 V of drain voltage, so a plain mirror cannot match the source. A replica branch (a PMOS
*   source and NMOS sink like the main ones, with always-on copies of the series gates) has its middle
*   node r held at vint by amplifier A2, which sets the sinks' gate vbn: the sink then carries the
*   source's current at the output's own voltage.
*   A1 and A2 each have to work from 0.3 to 0.9 V of input: each is an NMOS-input and a PMOS-input pair
*   in parallel (the NMOS pair works above about 0.5 V, the PMOS pair below about 0.6 V at 1.14 V).
*   A1: two five-transistor amplifiers, outputs tied on dum, 10 uA tail each, 2 pF on dum (cap_cmim).
*   A2: a five-transistor PMOS-input amplifier and an NMOS-input current-mirror amplifier whose outputs
*   share vbn (an NMOS-input five-transistor stage cannot put its output near vbn = 0.4 V), 1 uA tails,
*   compensated by 2 pF (cap_cmim) on vbn: loop unity gain gm_A2*gm_sink*r_out/C, about 20 MHz in closed form,
*   below the replica node's own pole (about 100 MHz in closed form); the pump bench's steps show it settle.
*   Start: A2 slews the 2 pF with its 1 uA tails, about 0.5 V/us; Mvh (sg13_hv_nmos 2u/0.45u, drain vdd12, gate r,
*   source vbn) charges vbn while the replica's node r sits near vdd12 with the sinks off, and stops a threshold
*   below r, under vbn's value at every corner (cp_prop's header gives the reason); at the operating point
*   r - vbn is 0.23 V, far under the hv threshold, and no node moves by more than 0.4 uV (an op of the cell with
*   and without it, the three corners; a deck written for this design, not in the project).
*
* Sizes. Current sources L = 0.26u (twice minimum). PMOS unit 2.5u/0.26u (5 uA): diode x2 (10 uA),
*   source x4 (20 uA), replica x4, A1 PMOS tail x2, A2 tail 0.5u (1 uA), NMOS-tail bias x1.
*   Sinks 1.25u/0.26u x4 at vbn (main and replica). NMOS tails from a 1.25u diode (5 uA): A1 x2
*   (10 uA), A2 0.25u (1 uA).
*   Steering and hold gates: NMOS 1u, PMOS 2u, L = 0.13u: at 20 uA a gate drops up to 0.1 V at mid-rail
*   (body effect on both devices) and 0.04 V near either end; the PMOS source keeps about 0.2 V at
*   vint = 0.9 V and vdd = 1.14 V.
*   A1 pairs NMOS 2u, PMOS 4u, loads PMOS 4u, NMOS 1u (L = 0.26u, a few mV of systematic offset).
*   A2 pairs 1u, PMOS loads 1u, NMOS loads 0.25u (L = 0.26u).
* Static figures (ideal 10 uA into ib_int, vint forced, up or dn held on; these are not the bench's):
*   typical 21.6/19.8/18.3 uA at vint 0.3/0.6/0.9 V, up/dn mismatch under 0.4 % over the range at all
*   three corners.
* HBTs: none. Power: 100 uW from vdd12 at typical with the pfd pulsing each cycle (84 slow, 124 fast; the pump
*   bench's p_cpi_uw, 2026-12-19, schematic), the 10 uA of the bias diode included. Hold leakage into vint
*   0.010 nA at typical (-0.017 slow, 0.026 fast; ii_hold_na), 0.0001 to 0.0004 mV/us on lf's C_int.
* Junctions: as/ad/ps/pd from the kit's layout rule (single finger; m = k for k units).
* Wire loads (estimate, 0.1 fF/um): vint inside the block 50 um: 5 fF; dum 50 um: 5 fF; vbn 50 um:
*   5 fF; ps, ns, r 20 um: 2 fF. Plain capacitors Cw*: the parasitics a layout would add.
.subckt cp_int up upb dn dnb hold vint ib_int vdd12 vss
* --- bias: pmos diode on ib_int (10 uA), mirrors
XMpd ib_int ib_int vdd12 vdd12 sg13_lv_pmos w=2.5u l=0.26u m=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMps ps ib_int vdd12 vdd12 sg13_lv_pmos w=10u l=0.26u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMpr pr ib_int vdd12 vdd12 sg13_lv_pmos w=10u l=0.26u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
XMpt1 t1p ib_int vdd12 vdd12 sg13_lv_pmos w=2.5u l=0.26u m=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMpt2 t2p ib_int vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpb nb ib_int vdd12 vdd12 sg13_lv_pmos w=2.5u l=0.26u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMnb nb nb vss vss sg13_lv_nmos w=1.25u l=0.26u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMnt1 t1n nb vss vss sg13_lv_nmos w=1.25u l=0.26u m=2 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMnt2 t2n nb vss vss sg13_lv_nmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* --- switch drivers with the hold gating
XMihn holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMihp holdb hold vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg1n1 gpi up Mg1s vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg1n2 Mg1s holdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg1p1 gpi up vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg1p2 gpi holdb vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg2n1 gpdum upb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg2n2 gpdum hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg2p1 gpdum upb Mg2s vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg2p2 Mg2s hold vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg3n1 gni dnb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg3n2 gni hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg3p1 gni dnb Mg3s vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg3p2 Mg3s hold vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg4n1 gndum dn Mg4s vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg4n2 Mg4s holdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg4p1 gndum dn vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg4p2 gndum holdb vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- steering switches
XMsu vint gpi ps vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsud dum gpdum ps vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsd vint gni ns vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsdd dum gndum ns vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMns ns vbn vss vss sg13_lv_nmos w=5u l=0.26u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
* --- replica
XMr1 r vss pr vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr2 r vdd12 nr vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnr nr vbn vss vss sg13_lv_nmos w=5u l=0.26u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
XMvh vdd12 r vbn vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- A1: dummy follower, NMOS-input and PMOS-input five-transistor amplifiers, outputs on dum
XMa1 a1d vint t1n vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa2 dum dum t1n vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa3 a1d a1d vdd12 vdd12 sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMa4 dum a1d vdd12 vdd12 sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMa5 a2d vint t1p vdd12 sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMa6 dum dum t1p vdd12 sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMa7 a2d a2d vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa8 dum a2d vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- A2: replica amplifier
XMb1 b1d r t2p vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2 vbn vint t2p vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb3 b1d b1d vss vss sg13_lv_nmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMb4 vbn b1d vss vss sg13_lv_nmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMb5 b5d vint t2n vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb6 b6d r t2n vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb7 b5d b5d vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb8 b6d b6d vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb9 vbn b6d vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb10 b10 b5d vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb11 b10 b10 vss vss sg13_lv_nmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMb12 vbn b10 vss vss sg13_lv_nmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* --- capacitors
XCc vbn vss cap_cmim w=36.5u l=36.5u
XCd dum vss cap_cmim w=25.8u l=25.8u
* --- estimated wire loads
Cwvi vint vss 5f
Cwdu dum vss 5f
Cwbn vbn vss 5f
Cwps ps vss 2f
Cwns ns vss 2f
Cwr r vss 2f
.ends cp_int
