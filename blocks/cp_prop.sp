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
* Bias pin: ib_prop, the drain and gate of this block's sg13_lv_pmos diode, into which the bias block
*   sinks 10 uA.
*
* Topology. Current steering as in cp_int: the sources stay on and transmission gates driven by the
*   complementary pfd outputs steer them either to vprop or to vcm (the dummy side: vprop sits at vcm
*   on average, so the drains ps and ns hardly move when they switch). The source is a fixed 16 uA
*   (four 4 uA units) and four binary groups of 1, 2, 4, 8 units; each group's gates are switched
*   statically by its pc bit: a transmission gate to the bias (vbp = ib_prop, or vbn) when the bit is
*   high, a switch to the rail (off) when it is low. The sink is the same in NMOS.
*   Matching: a replica unit (one 4 uA PMOS and one NMOS, with always-on copies of the steering gate
*   scaled to its current) has its middle node r held at vcm by amplifier A2, which sets vbn; every
*   sink unit then carries its source unit's current at vcm. A2 is the same complementary amplifier as
*   cp_int's (vcm moves with vdd12 over the corners), 1 uA tails, 2 pF (cap_cmim) on vbn.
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
*   Steering gates NMOS 3u, PMOS 6u (L = 0.13u) for up to 76 uA; replica gates 0.25u/0.5u (1/12,
*   the replica's 4 uA to the nominal 48 uA). Bit switches and inverters: minimum-width single fingers.
*   Switch drivers: each gate has the pull-down and pull-up of the 0.6u/1.2u inverter it replaces (NAND: two
*   1.2u NMOS in series, 1.2u PMOS; NOR: 0.6u NMOS, two 2.4u PMOS in series), so the steering switch and its
*   dummy still switch together: the pump bench's prop_steer_skew_ps, the largest time between a steering
*   switch's gate and its dummy's, is 4.1 ps at typical (5.4 slow, 3.4 fast; 6.5 ps at typical with the
*   inverters, the bench's run A with the earlier cell), and each gate switches 50 ps after the pfd's output at
*   typical (prop_drive_ps; 73 slow, 37 fast; the inverters 32 to 47 ps at typical).
* Figures (pump bench, schematic, 2026-12-19, typical / slow / fast): up and dn currents into lf as the pfd
*   pulses them (charge per pulse over 1 ns of width): pc = 0 16.4/16.6, 14.9/15.4, 18.6/18.5 uA; pc = 8
*   46.9/47.3, 43.2/43.9, 52.6/52.1 uA; pc = 15 71.3/72.4, 66.3/67.6, 79.1/78.5 uA (ip_pcN_up_ua, ip_pcN_dn_ua;
*   pc = 1, 2, 4 there too). Into vprop held at vcm the currents are 6 to 15% higher (pc = 8: 51.2/51.1,
*   45.9/47.3, 59.0/59.6 uA): in a pulse vprop moves about 30 mV a ns on lf's cp and the switch node ps and the
*   output's own capacitance follow it. Up/dn mismatch over vprop = vcm +- 0.2 V, held: up to 11.2% at typical
*   (10.7 slow, 14.7 fast); at vcm within 2.5% at typical (4.7% slow, 2.2% fast, both at pc = 0): the sinks and
*   sources have no cascode, and the replica matches them at vcm only; near lock vprop stays within a few tens
*   of mV of vcm. Hold: vprop within 0.46 mV of vcm (0.91, 0.18) after 88 ns of up held high under hold
*   (hold_vprop_mv; 495 mV at typical without the hold gating), and 0.03 nA (0.10, -0.05) into vprop held at vcm
*   (ip_hold_na).
* HBTs: none. Power: 91 uW from vdd12 at typical and pc = 8 with the pfd pulsing each cycle (78 slow, 111 fast;
*   the pump bench's p_cpp_uw), the 10 uA of the bias diode included.
* Junctions: as/ad/ps/pd from the kit's layout rule (single finger; m = k for k units).
* Wire loads (estimate, 0.1 fF/um): ps and ns run past 38 units, 30 um: 3 fF each; vbn and vbp to
*   every unit's gate switch, 50 um: 5 fF; vprop inside the block 50 um: 5 fF; r 2 fF; holdb to the two
*   NAND gates 20 um: 2 fF.
*   Plain capacitors Cw*: the parasitics a layout would add, dropped once the block is drawn.
.subckt cp_prop up upb dn dnb hold pc0 pc1 pc2 pc3 vprop vcm ib_prop vdd12 vss
* --- bias: pmos diode on ib_prop (10 uA = 5 units of 2 uA)
XMpd ib_prop ib_prop vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpt2 t2p ib_prop vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpb nb ib_prop vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnb nb nb vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnt2 t2n nb vss vss sg13_lv_nmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* --- sources: base 4 x 4 uA, and pc0..pc3 = 1, 2, 4, 8 x 4 uA (units of 2 uA)
XMps ps ib_prop vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMns ns vbn vss vss sg13_lv_nmos w=0.5u l=0.26u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi0n pcb0 pc0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi0p pcb0 pc0 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMps0 ps gp0 vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgp0n gp0 pc0 ib_prop vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgp0p gp0 pcb0 ib_prop vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_p0 gp0 pc0 vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMns0 ns gn0 vss vss sg13_lv_nmos w=0.5u l=0.26u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgn0n gn0 pc0 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn0p gn0 pcb0 vbn vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_n0 gn0 pcb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1n pcb1 pc1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1p pcb1 pc1 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMps1 ps gp1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgp1n gp1 pc1 ib_prop vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgp1p gp1 pcb1 ib_prop vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_p1 gp1 pc1 vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMns1 ns gn1 vss vss sg13_lv_nmos w=0.5u l=0.26u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgn1n gn1 pc1 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn1p gn1 pcb1 vbn vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_n1 gn1 pcb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2n pcb2 pc2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2p pcb2 pc2 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMps2 ps gp2 vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgp2n gp2 pc2 ib_prop vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgp2p gp2 pcb2 ib_prop vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_p2 gp2 pc2 vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMns2 ns gn2 vss vss sg13_lv_nmos w=0.5u l=0.26u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgn2n gn2 pc2 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn2p gn2 pcb2 vbn vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_n2 gn2 pcb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi3n pcb3 pc3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi3p pcb3 pc3 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMps3 ps gp3 vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgp3n gp3 pc3 ib_prop vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgp3p gp3 pcb3 ib_prop vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff_p3 gp3 pc3 vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMns3 ns gn3 vss vss sg13_lv_nmos w=0.5u l=0.26u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
* --- replica (one 4 uA unit), its switches scaled to the nominal 48 uA
XMpr pr ib_prop vdd12 vdd12 sg13_lv_pmos w=1u l=0.26u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr1 r vss pr vdd12 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2 r vdd12 nr vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnr nr vbn vss vss sg13_lv_nmos w=0.5u l=0.26u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
.ends cp_prop
