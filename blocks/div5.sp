* div5: CMOS divide-by-5, the 500 MHz clock of cml2cmos to the 100 MHz fb (the pfd's feedback input and the
* logic's clock), with an active-low reset that holds out low and starts the count at a fixed input edge
*
* Ports: in | rstb | out | vdd12 vss
*   in    1.2 V CMOS clock from cml2cmos (its 4u/8u output inverter), counted on its rising edges
*   rstb  1.2 V CMOS, active low, asynchronous: while low, out is low and the state is 000
*   out   in / 5, high 2 input periods of 5 (40% duty); its edges come a fixed delay after a rising edge of in
* Bias pins: none (CMOS logic on vdd12). sg13_lv devices only, all l = 0.13u.
*
* Topology. A synchronous 3-bit shift counter: three positive-edge master-slave D flip-flops of transmission
* gates, q0 <- nor(q1, q2), q1 <- q0, q2 <- q1. From 000 it runs 000, 100, 110, 011, 001 (q0 q1 q2) and back:
* five states, each bit high for two of them. The three unused states (010, 101, 111) reach the loop within two
* edges, so the counter corrects itself from any state.
*   Flip-flop: input gate (open while in is low) into the master node ma; mb = nand(ma, rstb); an inverter and a
*   feedback gate (open while in is high) close the master loop. A gate (open while in is high) passes mb to the
*   slave node sa; q = not sa; sf = nand(q, rstb) and a feedback gate (open while in is low) close the slave loop.
*   Both loops hold through static gates (no dynamic node), so the block keeps its state at any input rate and
*   with the clock stopped. rstb low forces mb = 1 and sf = 1, so sa = 1 and q = 0 whichever gate is open:
*   each latch's level is set by a driven gate, and the operating point with rstb low is unique (every latch
*   node at a rail, the div5 bench's op_mid_mv). Releasing rstb moves no output: while in is high the masters
*   hold mb = 1; while in is low flip-flop 0's master takes d0 = 1 (mb0 falls) and its slave still holds q0 = 0.
*   Start: the first rising edge of in after the release moves 000 to 100, the second moves it to 110 and
*   launches the first rising edge of out. Counted from rstb rising through vdd/2, the 2nd rising edge of in
*   launches it (the bench's first_edge_cycles), when rstb crosses vdd/2 outside a window from 0 to 130 ps after
*   an input rising edge. The flip-flops see the clock 110 to 160 ps after in, so a release inside that window
*   still counts the edge just before it, and out rises one input period earlier. The switch-over (scratch
*   sweeps of the release in 20 ps steps, each step a clean count) lies between 45 and 65 ps after the input
*   edge at fast, 70 and 90 ps at typical, 107 and 127 ps at slow. A release mid-period is 2 edges at every
*   corner (the bench's runs A and B, at 450 ps after and 550 ps before an edge).
*   Output: out is flip-flop 1's state, taken from its slave node sa1 by one 3u/6u inverter, so an out edge is the
*   clock path, the slave gate and one inverter after the input's rising edge (tcq_ps in the div5 bench: 240 ps at
*   typical, 337 ps at slow, 176 ps at fast), with no logic between the flip-flop and out and no glitch. A
*   separate 0.6u/1.2u inverter on sa1 makes q1 for the counter, so the fb load never slows the count.
*   Clock: in -> n1 -> n2 (two inverters, n2 in phase with in); ckb = not n2 through a 2u/4u inverter, ck = n2
*   through an always-on pass gate (1u/2u) that stands for the inverter's delay. With ck one inverter after ckb
*   (a first version) the two were 46 ps apart at typical, and for that time both latches of each flip-flop are
*   open at every clock edge, against a shortest path through a flip-flop (gate, nand, gate) of about 60 ps.
*   With the pass gate ck leads ckb by 4 to 6 ps at every corner.
*
* Sizes.
*   Input inverter 1u/2u: the load that cml2cmos and its bench were sized for (a copy of this stage there).
*   n2 inverter 2u/4u drives the ckb inverter, and the ck net through the pass gate; ckb inverter 2u/4u and pass
*   gate 1u/2u, the pair that put ck and ckb within 6 ps of each other (scratch runs with the gate at 1.5u/3u
*   and 1.2u/2.4u: ck 18 ps and 8 ps early). ck and ckb each carry twelve gate halves (0.3u to 1.5u).
*   Flip-flops 0 and 2 (not timing-critical: a whole input period for a next state): input and slave gates
*   0.5u/0.5u, feedback gates 0.3u/0.3u, master nand 0.8u (series nmos)/0.6u, feedback inverter 0.3u/0.6u,
*   q inverter 0.6u/1.2u (drives the next flip-flop, the nor and its own feedback), slave nand 0.6u/0.4u.
*   Flip-flop 1 (the output): master nand 2u/1.5u and slave gate 1.5u/1.5u, which drive sa1 with the out
*   inverter's 9u of gate; out inverter 3u/6u for the fb load, about 35 fF (the pfd's fb gates, 10 fF of wire
*   to the pfd, the logic's clock input and its 10 fF of wire): out 10-90% edges of 80/97 ps at typical and
*   108/133 ps at slow (rise/fall, div5 bench); its other devices as in flip-flops 0 and 2. A first version
*   with a 0.6u/1.2u-then-2u/4u driver after q1 gave 330 ps tcq at typical.
*   nor 1u/1u series pmos, 0.5u nmos: d0 has an input period to settle.
*   Margin (scratch runs at slow, the bench's input stage): divides by 5 at 800, 1000, 1200 and 1400 MHz; the
*   bench holds 500 and 600 MHz at every corner.
*   Junctions: every MOS single finger, as/ad = w*0.34u, ps/pd = 2*(w+0.34u). 74 MOS.
* Power: about 80 uW from vdd12 at 500 MHz, typical (the div5 bench's power_uw), most of it the clock path.
* Wire loads (estimate, Metal1/Metal2 about 0.1 fF/um): ck and ckb run 50 um to the three flip-flops (5 fF each);
*   rstb 30 um to nine gates (3 fF); q1 to the nor, flip-flop 2 and its own nand 30 um (3 fF); q0, q2 20 um
*   (2 fF); in, out 20 um inside the cell (2 fF; the wire on to the pfd is the top's); each flip-flop's ma, mb,
*   sa and d0, n1, n2 10 um (1 fF); mf, sf 5 um (0.5 fF). Plain capacitors Cw*, dropped once the cell is drawn.
.subckt div5 in rstb out vdd12 vss
* --- clock: in -> n1 -> n2 (= in); ckb = not n2, ck = n2 through an always-on pass gate
XMci1n n1 in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMci1p n1 in vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMci2n n2 n1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMci2p n2 n1 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMci3n ckb n2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMci3p ckb n2 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcgn ck vdd12 n2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcgp ck vss n2 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- next state of flop 0: d0 = nor(q1, q2)
XMd1p dx q2 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2p d0 q1 dx vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd1n d0 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd2n d0 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* flop 0: d = d0, q = q0
XM0t1n d0 ckb ma0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM0t1p d0 ck ma0 vdd12 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM0m1n mb0 ma0 mx0 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM0m2n mx0 rstb vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM0m1p mb0 ma0 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM0m2p mb0 rstb vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM0f1n mf0 mb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM0f1p mf0 mb0 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM0t2n mf0 ck ma0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM0t2p mf0 ckb ma0 vdd12 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM0t3n mb0 ck sa0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM0t3p mb0 ckb sa0 vdd12 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM0q1n q0 sa0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM0q1p q0 sa0 vdd12 vdd12 sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM0s1n sf0 q0 sx0 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM0s2n sx0 rstb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM0s1p sf0 q0 vdd12 vdd12 sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM0s2p sf0 rstb vdd12 vdd12 sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM0t4n sf0 ckb sa0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM0t4p sf0 ck sa0 vdd12 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* flop 1: d = q0, q = q1
XM1t1n q0 ckb ma1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1t1p q0 ck ma1 vdd12 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1m1n mb1 ma1 mx1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1m2n mx1 rstb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1m1p mb1 ma1 vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM1m2p mb1 rstb vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM1f1n mf1 mb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1f1p mf1 mb1 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM1t2n mf1 ck ma1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1t2p mf1 ckb ma1 vdd12 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1t3n mb1 ck sa1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM1t3p mb1 ckb sa1 vdd12 sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM1q1n q1 sa1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM1q1p q1 sa1 vdd12 vdd12 sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM1s1n sf1 q1 sx1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM1s2n sx1 rstb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM1s1p sf1 q1 vdd12 vdd12 sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM1s2p sf1 rstb vdd12 vdd12 sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM1t4n sf1 ckb sa1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1t4p sf1 ck sa1 vdd12 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* flop 2: d = q1, q = q2
XM2t1n q1 ckb ma2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2t1p q1 ck ma2 vdd12 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2m1n mb2 ma2 mx2 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM2m2n mx2 rstb vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM2m1p mb2 ma2 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2m2p mb2 rstb vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2f1n mf2 mb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2f1p mf2 mb2 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2t2n mf2 ck ma2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2t2p mf2 ckb ma2 vdd12 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2t3n mb2 ck sa2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2t3p mb2 ckb sa2 vdd12 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2q1n q2 sa2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2q1p q2 sa2 vdd12 vdd12 sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM2s1n sf2 q2 sx2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2s2n sx2 rstb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2s1p sf2 q2 vdd12 vdd12 sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM2s2p sf2 rstb vdd12 vdd12 sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM2t4n sf2 ckb sa2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2t4p sf2 ck sa2 vdd12 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* --- output driver: out = not sa1 (= q1)
XMo2n out sa1 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMo2p out sa1 vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* --- estimated wire loads
Cwin in vss 2f
Cwn1 n1 vss 1f
Cwn2 n2 vss 1f
Cwck ck vss 5f
Cwckb ckb vss 5f
Cwd0 d0 vss 1f
Cwq0 q0 vss 2f
Cwq1 q1 vss 3f
Cwq2 q2 vss 2f
Cwma0 ma0 vss 1f
Cwma1 ma1 vss 1f
Cwma2 ma2 vss 1f
Cwmb0 mb0 vss 1f
Cwmb1 mb1 vss 1f
Cwmb2 mb2 vss 1f
Cwsa0 sa0 vss 1f
Cwsa1 sa1 vss 1f
Cwsa2 sa2 vss 1f
Cwmf0 mf0 vss 0.5f
Cwmf1 mf1 vss 0.5f
Cwmf2 mf2 vss 0.5f
Cwsf0 sf0 vss 0.5f
Cwsf1 sf1 vss 0.5f
Cwsf2 sf2 vss 0.5f
Cwrst rstb vss 3f
Cwo out vss 2f
.ends div5
