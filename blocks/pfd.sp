* pfd: tri-state phase-frequency detector with reset, for the current-steering pumps
*
* Ports: ref fb | up upb dn dnb | vdd12 vss
*   ref  the reference from refbuf; a rising edge sets up
*   fb   the divided clock from div5; a rising edge sets dn
*   up/upb, dn/dnb  complementary pairs for the steering switches of cp_int and cp_prop
* Bias pins: none (CMOS logic on vdd12).
*
* Topology. Two edge-triggered flip-flops with their data tied high, each a precharged stage:
*   x is precharged through two series PMOS (gates clock and rst) while the clock is low and pulled low
*   by rst; y is pulled low through an NMOS stack (clock, x) on the rising edge and pulled high by a PMOS
*   (gate x) once rst has dropped x. y is the flip-flop's active-low output and holds between events
*   through a weak inverter loop (0.15u/1u keepers from q = not y). The series PMOS on x keeps the
*   precharge off while rst is high, so a clock that is still low at reset does not fight the reset.
*   Reset: NAND of the two q outputs and one inverter. The reset's own loop (clock to y, q, NAND,
*   inverter, x, y) sets the pulse that both up and dn give when ref and fb are in phase, so there is no
*   dead zone. The NAND and inverter are the "delay of inverters" in the reset path; no separate
*   delay line was needed for a pulse in the 150 to 250 ps range at typical.
*   Outputs: up = not y through three inverters (0.6u, 0.8u, 2u NMOS), upb = y through an inverter, an
*   always-on pass gate (1.6u/3.2u) and an inverter; the pass gate stands for the missing inverter's
*   delay so that up and upb switch together. dn/dnb the same from the other flip-flop.
*   The output paths start from y, not from the q that feeds the NAND, so that the NAND's load does not
*   slow them: with a shared, heavily loaded q the short pulse of the later input did not reach the
*   rail before its reset, and up-dn width came out 20 ps away from the input time difference.
*
* Sizes. Evaluate stack and y pull-up 3.2u: y switches in about 35 ps (typical), keeping every edge short
*   against the 150 to 250 ps pulse so that a pulse's width does not depend on how long it lasted
*   (the linearity of the transfer). x: 0.8u precharge PMOS, 2u reset NMOS. NAND 0.8u NMOS, 0.6u PMOS;
*   reset inverter 1u/2u drives the four reset gates. Output inverters 2u/4u drive one switch-driver gate
*   input in each pump (cp_int's NAND or NOR, 2u or 2.5u of gate; cp_prop's, 2.4u or 3u) and about 100 um
*   of wire. All L = 0.13u except the keepers.
* Figures (pfd bench, schematic, 2026-12-19): typical / slow / fast: up-and-dn overlap at zero phase
*   error 216.5 / 299.6 / 159.1 ps (reset_delay_ps), transfer within 0.64 / 0.49 / 0.50 ps of the input time
*   difference over -2 .. +2 ns (lin_err_ps), up/upb and dn/dnb within 8.7 / 10.5 / 5.8 ps (skew_ps).
* HBTs: none. Power: 55 uW from vdd12 at typical with both inputs at 100 MHz (49 slow, 63 fast; the pfd bench's
*   p_pfd_uw).
* Junctions: every MOS has as/ad = w*0.34u, ps/pd = 2*(w+0.34u) (single finger, the kit's layout rule).
* Wire loads (estimate, Metal1/Metal2 about 0.1 fF/um): rst runs to both flip-flops, 30 um: 3 fF;
*   uq/dq to the NAND 20 um: 2 fF; ux/dx and uy/dy 15 um: 1.5 fF; the output wires to the pumps are
*   the bench's loads. Plain capacitors Cw*: the parasitics a layout would add, dropped once drawn.
.subckt pfd ref fb up upb dn dnb vdd12 vss
* --- up flip-flop (clock ref): x precharged while ref is low, y evaluates on its rising edge
XMup1 us1 rst vdd12 vdd12 sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMup2 ux ref us1 vdd12 sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMun1 ux rst vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMup3 uy ux vdd12 vdd12 sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMun2 uy ref us2 vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMun3 us2 ux vss vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMuqn uq uy vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMuqp uq uy vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMukn uy uq vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMukp uy uq vdd12 vdd12 sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* --- dn flip-flop (clock fb): x precharged while fb is low, y evaluates on its rising edge
XMdp1 ds1 rst vdd12 vdd12 sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMdp2 dx fb ds1 vdd12 sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMdn1 dx rst vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdp3 dy dx vdd12 vdd12 sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMdn2 dy fb ds2 vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMdn3 ds2 dx vss vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMdqn dq dy vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdqp dq dy vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdkn dy dq vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdkp dy dq vdd12 vdd12 sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* --- reset: nand of the two flip-flops and one inverter
XMrn1 nr uq nrs vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMrn2 nrs dq vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMrp1 nr uq vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMrp2 nr dq vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMrn rst nr vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMrp rst nr vdd12 vdd12 sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* --- up/upb drivers from uy: up through three inverters, upb through an inverter, a pass gate and an inverter
XMoui1n ua1 uy vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoui1p ua1 uy vdd12 vdd12 sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMoui2n ua2 ua1 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMoui2p ua2 ua1 vdd12 vdd12 sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMouon up ua2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMouop up ua2 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMouj1n ub1 uy vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMouj1p ub1 uy vdd12 vdd12 sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMoutn ub2 vdd12 ub1 vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMoutp ub2 vss ub1 vdd12 sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMouobn upb ub2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMouobp upb ub2 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- dn/dnb drivers from dy: dn through three inverters, dnb through an inverter, a pass gate and an inverter
XModi1n da1 dy vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XModi1p da1 dy vdd12 vdd12 sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XModi2n da2 da1 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XModi2p da2 da1 vdd12 vdd12 sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XModon dn da2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XModop dn da2 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XModj1n db1 dy vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XModj1p db1 dy vdd12 vdd12 sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XModtn db2 vdd12 db1 vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XModtp db2 vss db1 vdd12 sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
XModobn dnb db2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XModobp dnb db2 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- estimated wire loads
Cwrst rst vss 3f
Cwuq uq vss 2f
Cwdq dq vss 2f
Cwux ux vss 1.5f
Cwdx dx vss 1.5f
Cwuy uy vss 1.5f
Cwdy dy vss 1.5f
.ends pfd
