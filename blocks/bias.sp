* bias: the bandgap-referred currents, vbcs buffered for the top's whole load, the swing reference, vcm and the
* 16-tap ladder that forces vint
*
* Ports: en force tap0 tap1 tap2 tap3 vint vcm | vbcs vrefsw ib_ring ib_v2i ib_int ib_prop | vdd25 vdd12 vss
*   en, force, tap3..tap0 : 1.2 V CMOS inputs from the logic (tap3..tap0 the index k, tap0 its least bit)
*   vint : the integral node; the ladder drives it only while force is high
*   vcm  : 0.60 V at typical (vdd12 / 2), 2 kOhm Thevenin, 10 pF
* Bias pins (outputs):
*   vbcs    base bias of every CML tail and sink: an npn13G2v Nx=1 over rppd w=1u l=7.42u (the unit) carries
*           4 x vbg / R3 = 100 uA at typical; k units: Nx=k over 2.0/k kOhm
*   vrefsw  vdd25 less 0.40 V (the ring replica's swing reference, a gate)
*   ib_ring 50 uA, ib_v2i 20 uA, ib_int 10 uA, ib_prop 10 uA: npn13G2v collectors
*
* Topology.
* 1. Reference: a Brokaw cell of npn13G2v. Q1 (Nx=1) and Q2 (Nx=8: two Nx=4 in parallel, the model card's
*   largest valid count) carry equal collector currents (pmos mirror
*   M1 diode, M2); the mirror's imbalance at k2 drives Mo, which sets the bases' node vbg; R3 from vbg to vss
*   turns the bandgap voltage into the current: I = vbg / R3 in Mo, copied four times by Mc into the reference
*   diode Q0. A current that goes as 1/R(rppd) makes every CML swing (a current times an rppd) a ratio of rppd
*   times vbg: it holds over the supply, the temperature and the resistor corners; the current itself moves
*   with the rppd's sheet corner (about -10% at slow, +11% at fast).
*   dVbe = VT ln 8 = 53.8 mV (27 C) over R2 (rppd l=20.8u, 5.39 kOhm): 9.98 uA in each of Q1, Q2.
*   R1 (rppd l=63u, 16.29 kOhm) carries both: 0.326 V; vbg = Vbe1 + 0.326 V = 1.030 V. R1/R2 = 3.02 is the zero
*   of vbg's temperature coefficient: 1.0283 / 1.0297 / 1.0294 V at -20 / 27 / 100 C (typical models, this block
*   alone, ngspice op, 2026-12-19, schematic).
*   R3 (rppd l=158u, 40.85 kOhm): 1.0297 V / 40.85 kOhm = 25.2 uA in Mo; Mc = 4 x Mo: 100.8 uA, less the
*   follower's base current. The unit tail's emitter then sits at 4 x vbg x R_E / R3 = 0.199 V at every corner.
*   pmos: all hv, fingers w=1u l=1u at 2.5 uA a finger (M1, M2 4 fingers; Mo 10; Mc 40): one density, so the
*   copies track. Mo and Mc are degenerated alike (Rso rppd l=31u, 8.0 kOhm at 25 uA; Rsc rppd w=4u l=31u,
*   2.0 kOhm at 100 uA: 0.20 V each); the degeneration also bounds Mc's current while a solver's iterate has
*   k2 far from its value, without which the operating points of the top's benches failed more often.
*   Their sources are vsw, vdd25 through Msw (hv pmos 20u/0.45u, about 10 mV at 0.15 mA), open while en is low.
*   Mo's gate node k2 is the loop's dominant pole (Mo's and Mc's gates, 50 um2); no compensation capacitor:
*   loop gain crossing 37 MHz with 71 deg of phase margin (typical), 44 MHz and 68 deg (fast) (ac, the loop
*   opened at Q1/Q2's bases, this block, 2026-12-19; a 0.6 pF Miller capacitor from k2 to vbg gave 5 MHz and a
*   start about four times slower).
* 2. Start: Msd (hv nmos 1u/1u) from k2 to vbg with its gate on k1. With no current in Q1, M1's diode lets k1
*   rise towards vsw, Msd conducts (Vgs about 1.4 V) and pulls k2 down, Mo lifts vbg until Q1 conducts and k1
*   falls to vsw - Vsg(M1). Running, k1 - vbg = 0.37 V (typical): Msd is off and draws nothing. The state with no
*   current has no operating point while vsw is up. Mtr (hv nmos 0.5u/1u, gate on e1, 0.33 V running) breaks the
*   mirror-loaded cell's second state (vbg pulled far up, Q1 and Q2 saturated, M1 starved): there e1 exceeds
*   1 V, Mtr pulls k1 down, M2 lifts k2 and Mo lets go. The supplies' ramp (0 to vdd in 1 ns) and en rising
*   each start it: the unit tail within 0.5% of its operating point 22 to 31 ns after the ramp, 31 to 37 ns after
*   en rises (bias bench, three corners).
* 3. vbcs: Q0 (npn13G2v Nx=1 over the unit rppd RE0) is the reference diode with a beta helper: the follower Qb
*   (Nx=2) drives vbcs from Q0's collector c0, so the tails' base currents come from vdd25 through Qb, not
*   from the reference current. Q0 loses only Qb's base current: (0.2 mA bias + the load's 0.03 to 0.1 mA) /
*   beta (255 at slow to 2100 at fast), 0.1 to 1.2 uA. Rbb (rppd l=18.3u, 4.74 kOhm): Qb's own 0.2 mA, so its
*   output resistance (about 110 Ohm) puts vbcs's pole above the loop's crossing. Rqb (rppd l=7.7u, 2.0 kOhm)
*   in Qb's collector holds its Vce near 1 V and bounds its current. Cc (cap_cmim 23u x 23u, 0.8 pF) at c0 is the
*   loop's dominant pole: 0.45 mS (Q0 over RE0) / 0.8 pF, crossing 76 MHz with 72 deg (typical), 99 MHz and 75
*   deg (fast) (ac, the loop opened at Q0's base, load off, 2026-12-19). Cd (cap_cmim 40u x 40u, 2.4 pF) on
*   vbcs decouples it, with the tails' own base capacitance, from the CML blocks' switching.
* 4. vrefsw: Rsw (rppd l=15.27u, 3.96 kOhm) from vdd25 into a unit sink: 0.40 V below vdd25.
* 5. Sinks on vbcs: ib_ring Nx=1 over rppd l=16.6u (4.30 kOhm): (0.198 V + VT ln 2) / 4.30 kOhm = 50 uA; ib_v2i
*   over l=46.63u (12.06 kOhm): (0.198 + VT ln 5) / 12.06k = 20 uA; ib_int, ib_prop over l=100.6u (26.0 kOhm):
*   (0.198 + VT ln 10) / 26.0k = 10 uA. Below the unit's density their VT ln terms add a little PTAT current.
* 6. vcm: a 4.0 k / 4.0 k rppd divider of vdd12 with 10 pF cap_cmim (2 kOhm, 20 ns), as before.
* 7. Ladder: 40 step units of rppd w=8u l=1.6u (60.7 Ohm) from vdd12 to vss: 12.5 units (one rppd w=8u
*   l=23.12u, 759 Ohm) below tap0, 15 between tap0 and tap15, 12.5 above: tap_k = vdd12 x (0.3125 + 0.025 k),
*   0.375 to 0.825 V in 30 mV steps at 1.2 V; 2.43 kOhm in all, 0.49 mA. Its Thevenin resistance is at most
*   a quarter of it, 0.61 kOhm (0.68 kOhm at slow). Tap k reaches vint through one transmission gate (lv nmos
*   12u, ng=4; lv pmos 24u, ng=8: 0.37 / 0.68 / 0.19 kOhm at 0.6 V, typ / slow / fast): with C_int 69.6 pF (x1.1
*   at slow) the forced node's time constant is at most 1.36 kOhm x 76.6 pF = 104 ns, so a 30 mV step settles
*   to 1 mV in 3.4 of them (0.35 us) and 450 mV in 6.1 (0.64 us). The select of tap k is force AND
*   (tap3..tap0 = k), decoded by pass-gate ANDs (a transmission gate passing one input while the other is
*   high, an nmos pulling down while it is low): every node is driven at all times. (A static NAND/NOR decoder's
*   series nodes float when both of their devices are off, and with them the operating points of the top's
*   benches failed at some corners.) With force low the 16 off gates leak onto vint: 0.2 nA typical, 5.3 nA at
*   slow (bias bench).
* 8. en low: Ml1..Ml4 (a cross-coupled hv level shift: Ml1/Ml2 1u/0.45u at a 1.2 V gate overpower Ml3/Ml4
*   0.3u/2u about ten times; no static current) open Msw; Mkd holds k2, Msh and Msc hold vbcs and c0 at vss:
*   every tail, sink and the swing reference stop (unit tail 5 to 13 pA). The ladder and vcm run from vdd12
*   whatever en.
*
* HBTs (npn13G2v only; no npn13G2), worst Vce under the whole load (bias bench): Qsw 2.03 V (fast), Q0 1.61 V
*   (fast), Qr 1.41 V (fast), Qv 1.39 V (fast), Q1 1.33 V (fast), Qb 1.16 V (fast), Q2 0.96 V (fast), Qi and Qp
*   0.51 V (fast).
* MOS junctions: every MOS has as/ad/ps/pd by the architecture page's rule (z1 = 0.34u, z2 = 0.38u).
* Power (bias bench, whole load on vbcs, including the tails' base currents through Qb): 1.98 mW typical
*   (vdd25 1.2 mW; vdd12 0.77 mW, the ladder 0.59 mW and vcm 0.18 mW), 1.78 mW slow, 2.31 mW fast.
* Wire loads (estimate): vbcs runs to every CML block, about 400 um of Metal2 at 0.1 fF/um: 40 fF; vint 200 um:
*   20 fF; vcm and vrefsw 100 um: 10 fF each. Plain capacitors Cw*: the parasitics a layout would add, dropped
*   once the block is drawn.
.subckt bias en force tap0 tap1 tap2 tap3 vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 vss
* --- enable: enb (1.2 V) and en25, a cross-coupled level shift to vdd25 levels (no static current)
XMei  enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMeip enb en vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMl1  lsa en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2  en25 enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl3  lsa en25 vdd25 vdd25 sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMl4  en25 lsa vdd25 vdd25 sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* --- supply switch of the reference's pmos (closed while en is high)
XMsw  vsw lsa vdd25 vdd25 sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* --- bandgap reference (Brokaw): Q2 = 8 x Q1, equal collector currents from the mirror M1/M2; Mo drives vbg
XQ1   k1 vbg e1 vss npn13G2v Nx=1
XQ2a  k2 vbg e2 vss npn13G2v Nx=4
XQ2b  k2 vbg e2 vss npn13G2v Nx=4
XR2   e2 e1 vss rppd w=1u l=20.8u
XR1   e1 vss vss rppd w=1u l=63u
XM1   k1 k1 vsw vdd25 sg13_hv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XM2   k2 k1 vsw vdd25 sg13_hv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XRso  vsw so vss rppd w=1u l=31u
XMo   vbg k2 so vdd25 sg13_hv_pmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XR3   vbg vss vss rppd w=1u l=158u
* --- the reference current out: Mc = 4 x Mo, degenerated alike
XRsc  vsw sc vss rppd w=4u l=31u
XMc   c0 k2 sc vdd25 sg13_hv_pmos w=40u l=1u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u
* --- start (gate on k1: on while Q1 carries no current), saturation breaker, disable
XMsd  k2 k1 vbg vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtr  k1 e1 vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMkd  k2 enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- vbcs: reference diode Q0 with a beta helper (follower Qb, its bias Rbb), compensated at c0, decoupled
XQ0   c0 vbcs e0 vss npn13G2v Nx=1
XRE0  e0 vss vss rppd w=1u l=7.42u
XRqb  vdd25 cb vss rppd w=1u l=7.7u
XQb   cb c0 vbcs vss npn13G2v Nx=2
XRbb  vbcs vss vss rppd w=1u l=18.3u
XCc   c0 vss cap_cmim w=23u l=23u
XCd   vbcs vss cap_cmim w=40u l=40u
XMsh  vbcs enb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsc  c0 enb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- swing reference: vdd25 - 100 uA * 4.0 kOhm
XRsw  vdd25 vrefsw vss rppd w=1u l=15.27u
XQsw  vrefsw vbcs esw vss npn13G2v Nx=1
XREsw esw vss vss rppd w=1u l=7.42u
* --- current sinks
XQr   ib_ring vbcs er vss npn13G2v Nx=1
XREr  er vss vss rppd w=1u l=16.6u
XQv   ib_v2i vbcs ev vss npn13G2v Nx=1
XREv  ev vss vss rppd w=1u l=46.63u
XQi   ib_int vbcs ei vss npn13G2v Nx=1
XREi  ei vss vss rppd w=1u l=100.6u
XQp   ib_prop vbcs ep vss npn13G2v Nx=1
XREp  ep vss vss rppd w=1u l=100.6u
* --- vcm
XRc1  vdd12 vcm vss rppd w=1u l=15.1u
XRc2  vcm vss vss rppd w=1u l=15.1u
XCc2  vcm vss cap_cmim w=81.6u l=81.6u
* --- ladder: vdd12 - top - tap15 ... tap0 - bottom - vss (40 step units in all)
XRlt vdd12 lt15 vss rppd w=8u l=23.12u
XRl15 lt15 lt14 vss rppd w=8u l=1.6u
XRl14 lt14 lt13 vss rppd w=8u l=1.6u
XRl13 lt13 lt12 vss rppd w=8u l=1.6u
XRl12 lt12 lt11 vss rppd w=8u l=1.6u
XRl11 lt11 lt10 vss rppd w=8u l=1.6u
XRl10 lt10 lt9 vss rppd w=8u l=1.6u
XRl9 lt9 lt8 vss rppd w=8u l=1.6u
XRl8 lt8 lt7 vss rppd w=8u l=1.6u
XRl7 lt7 lt6 vss rppd w=8u l=1.6u
XRl6 lt6 lt5 vss rppd w=8u l=1.6u
XRl5 lt5 lt4 vss rppd w=8u l=1.6u
XRl4 lt4 lt3 vss rppd w=8u l=1.6u
XRl3 lt3 lt2 vss rppd w=8u l=1.6u
XRl2 lt2 lt1 vss rppd w=8u l=1.6u
XRl1 lt1 lt0 vss rppd w=8u l=1.6u
XRlb lt0 vss vss rppd w=8u l=23.12u
* --- inputs: the bits and force, inverted
XMitap0n tap0b tap0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMitap0p tap0b tap0 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMitap1n tap1b tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMitap1p tap1b tap1 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMitap2n tap2b tap2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMitap2p tap2b tap2 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMitap3n tap3b tap3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMitap3p tap3b tap3 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMiforcen forceb force vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMiforcep forceb force vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* --- predecode: lo_j = (tap1 tap0 = j), m_g = (tap3 tap2 = g), hf_g = force and m_g; pass-gate ANDs
XMlo0n lo0 tap1b tap0b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlo0p lo0 tap1 tap0b vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlo0d lo0 tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlo1n lo1 tap1b tap0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlo1p lo1 tap1 tap0 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlo1d lo1 tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlo2n lo2 tap1 tap0b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlo2p lo2 tap1b tap0b vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlo2d lo2 tap1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlo3n lo3 tap1 tap0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlo3p lo3 tap1b tap0 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlo3d lo3 tap1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMm0n m0 tap3b tap2b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMm0p m0 tap3 tap2b vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMm0d m0 tap3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh0n hf0 force m0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh0p hf0 forceb m0 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMh0d hf0 forceb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhi0n hfb0 hf0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhi0p hfb0 hf0 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMm1n m1 tap3b tap2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMm1p m1 tap3 tap2 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMm1d m1 tap3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh1n hf1 force m1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh1p hf1 forceb m1 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMh1d hf1 forceb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhi1n hfb1 hf1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhi1p hfb1 hf1 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMm2n m2 tap3 tap2b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMm2p m2 tap3b tap2b vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMm2d m2 tap3b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh2n hf2 force m2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh2p hf2 forceb m2 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMh2d hf2 forceb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhi2n hfb2 hf2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhi2p hfb2 hf2 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMm3n m3 tap3 tap2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMm3p m3 tap3b tap2 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMm3d m3 tap3b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh3n hf3 force m3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh3p hf3 forceb m3 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMh3d hf3 forceb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhi3n hfb3 hf3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhi3p hfb3 hf3 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* --- select k = 4g + j: s_k = hf_g and lo_j, sb_k its inverse; tap k to vint by a transmission gate
XMs0n s0 hf0 lo0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs0p s0 hfb0 lo0 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs0d s0 hfb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi0n sb0 s0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi0p sb0 s0 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg0n vint s0 lt0 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg0p vint sb0 lt0 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs1n s1 hf0 lo1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1p s1 hfb0 lo1 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs1d s1 hfb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi1n sb1 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi1p sb1 s1 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg1n vint s1 lt1 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg1p vint sb1 lt1 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs2n s2 hf0 lo2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2p s2 hfb0 lo2 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs2d s2 hfb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi2n sb2 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi2p sb2 s2 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg2n vint s2 lt2 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg2p vint sb2 lt2 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs3n s3 hf0 lo3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3p s3 hfb0 lo3 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs3d s3 hfb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi3n sb3 s3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi3p sb3 s3 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg3n vint s3 lt3 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg3p vint sb3 lt3 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs4n s4 hf1 lo0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4p s4 hfb1 lo0 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs4d s4 hfb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi4n sb4 s4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi4p sb4 s4 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg4n vint s4 lt4 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg4p vint sb4 lt4 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs5n s5 hf1 lo1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs5p s5 hfb1 lo1 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs5d s5 hfb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi5n sb5 s5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi5p sb5 s5 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg5n vint s5 lt5 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg5p vint sb5 lt5 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs6n s6 hf1 lo2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs6p s6 hfb1 lo2 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs6d s6 hfb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi6n sb6 s6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi6p sb6 s6 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg6n vint s6 lt6 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg6p vint sb6 lt6 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs7n s7 hf1 lo3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs7p s7 hfb1 lo3 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs7d s7 hfb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi7n sb7 s7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi7p sb7 s7 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg7n vint s7 lt7 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg7p vint sb7 lt7 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs8n s8 hf2 lo0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs8p s8 hfb2 lo0 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs8d s8 hfb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi8n sb8 s8 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi8p sb8 s8 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg8n vint s8 lt8 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg8p vint sb8 lt8 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs9n s9 hf2 lo1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs9p s9 hfb2 lo1 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs9d s9 hfb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi9n sb9 s9 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi9p sb9 s9 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg9n vint s9 lt9 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg9p vint sb9 lt9 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs10n s10 hf2 lo2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs10p s10 hfb2 lo2 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs10d s10 hfb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi10n sb10 s10 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi10p sb10 s10 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg10n vint s10 lt10 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg10p vint sb10 lt10 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs11n s11 hf2 lo3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs11p s11 hfb2 lo3 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs11d s11 hfb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi11n sb11 s11 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi11p sb11 s11 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg11n vint s11 lt11 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg11p vint sb11 lt11 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs12n s12 hf3 lo0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs12p s12 hfb3 lo0 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs12d s12 hfb3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi12n sb12 s12 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi12p sb12 s12 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg12n vint s12 lt12 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg12p vint sb12 lt12 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs13n s13 hf3 lo1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs13p s13 hfb3 lo1 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs13d s13 hfb3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi13n sb13 s13 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi13p sb13 s13 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg13n vint s13 lt13 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg13p vint sb13 lt13 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs14n s14 hf3 lo2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs14p s14 hfb3 lo2 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs14d s14 hfb3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi14n sb14 s14 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi14p sb14 s14 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg14n vint s14 lt14 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg14p vint sb14 lt14 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMs15n s15 hf3 lo3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs15p s15 hfb3 lo3 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs15d s15 hfb3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi15n sb15 s15 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsi15p sb15 s15 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg15n vint s15 lt15 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMg15p vint sb15 lt15 vdd12 sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
* --- estimated wire loads
Cwbc vbcs vss 40f
Cwvi vint vss 20f
Cwvc vcm vss 10f
Cwsw vrefsw vss 10f
.ends bias
