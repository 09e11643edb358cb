* mpd_sampler: samples one ring phase at the rising edge of the reference's CML clock; q, a 1.2 V CMOS level,
* holds the sample for the whole reference cycle
*
* Ports: inp inn | ckp ckn | q | vbcs | vdd25 vdd12 vss
*   inp, inn : the ring phase pk and p(k+5), CML, high level near vdd25 (the ring's only load here: one pair)
*   ckp, ckn : the sampling clock from ref2cml, at its level (high about 0.8 V below vdd25, 0.3 V swing)
*   q        : 1.2 V CMOS, high when inp was above inn at the rising edge of ckp - ckn
* Bias pin: vbcs (the CML tail base bias). The cell takes 2 unit tails.
*
* Topology.
*   Master latch (npn13G2): its data pair is the ring's load; transparent while the clock is low, it holds
*     (regenerates) from the rising edge on. Slave latch: transparent while the clock is high, it passes the
*     master's decision at the rising edge and holds it through the low half, while the master tracks the
*     ring again: sp/sn carry the sample for the whole cycle. Both latches take their clock straight from
*     ref2cml, which delivers it at the level of a clock pair (no follower here).
*   CML to CMOS: a 0.3 rhigh divider of each slave output (70 k / 30 k) puts sp/sn at about 0.7 V with 0.12 V
*     between them, an sg13_lv nmos pair with a pmos mirror load and an rppd tail (about 20 uA) compares them,
*     and two inverters give q. A static level needs a DC path across the supplies; the divider is the only
*     one here, and costs 24 uA a side from vdd25.
*   The slave's load XRs1 is 1% longer than XRs2: the balanced state of the slave is an operating point; the
*     imbalance makes the noiseless operating point lean to q low.
*
* Sizes.
*   Latches: 1 unit each (Nx=1 tail, rppd 2.0 kOhm) with rppd 4.0 kOhm loads (w=0.5u l=7.42u): 0.4 V, a
*     ratio of rppd. The master's regeneration time constant is about 10 ps (20 fF on a 1.9 mS pair). In the
*     sampler bench at typical the cell decides 54 ps before the ckp - ckn crossing (the master's outputs lag
*     its input), rising and falling data alike within 0.1 ps, and the decision changes within one 2 ps step
*     of the data's crossing; the master's outputs stand 0.3 V apart within 0.23 ns of the edge and q settles
*     within 0.67 ns, so the sample is held for the rest of the cycle.
*   Divider rhigh w=0.5u l=21.5u (70 kOhm) over l=9.2u (30 kOhm): 4% of the slave's 4 kOhm load.
*   Comparator nmos 1u/0.13u pair, pmos 1u/0.13u mirror, tail rppd w=0.5u l=22u (11 kOhm): about 20 uA, so
*     the pair is switched by the 0.12 V difference; q settles in well under a nanosecond.
*   Inverters 0.5u/1u and 1u/2u: q drives a logic input.
*   Junctions: every MOS single finger, as/ad = w*0.34u, ps/pd = 2*(w+0.34u).
* Power: 2 units and the dividers from vdd25, about 0.25 mA; the comparator from vdd12 (the sampler bench's
*   power_mw: 0.63 mW at typical).
* Known limits (sampler and mpd benches):
*   - The held sample biases the next decision: the slave's data pair hangs on the master's outputs, and the
*     held value sets its collector-base voltages. Arriving at a crossing holding the value from after it, the
*     decision point moved by 4 to 20 ps. An MPD sampler arrives holding the value from before the crossing
*     while the ring's phase moves one way, so the bias is common to all ten samplers.
*   - The data pair loads the ring more while the master tracks (clock low: the pair conducts, with its gain
*     on its base-collector capacitance, the likely cause) than while it holds: in the mpd bench's circuit at
*     typical (band 7, vint 0.638 V) the ring ran at 2015.5 MHz with the clock held low and 2037.3 MHz with
*     it held high, so the ring's frequency steps by 1.1% at each reference edge. A data pair on a tail of
*     its own, with only the regeneration pair switched by the clock, would keep the load the same in both
*     halves.
* Wire loads (estimate, Metal1 at 0.1 fF/um): latch outputs 20 um (2 fF each), q 50 um to the logic (5 fF).
*   The clock route is in ref2cml's load. Plain capacitors Cw*, dropped once the cell is drawn.
.subckt mpd_sampler inp inn ckp ckn q vbcs vdd25 vdd12 vss
* --- master latch: transparent while ck is low; mp follows inp
XQtm  tm vbcs etm vss npn13G2 Nx=1
XRtm  etm vss vss rppd w=1u l=7.42u
XQcm1 em ckn tm vss npn13G2 Nx=1
XQcm2 hm ckp tm vss npn13G2 Nx=1
XQm1  mn inp em vss npn13G2 Nx=1
XQm2  mp inn em vss npn13G2 Nx=1
XQm3  mn mp hm vss npn13G2 Nx=1
XQm4  mp mn hm vss npn13G2 Nx=1
XRm1  vdd25 mp vss rppd w=0.5u l=7.42u
XRm2  vdd25 mn vss rppd w=0.5u l=7.42u
* --- slave latch: transparent while ck is high; sp follows mp
XQts  ts vbcs ets vss npn13G2 Nx=1
XRts  ets vss vss rppd w=1u l=7.42u
XQcs1 es ckp ts vss npn13G2 Nx=1
XQcs2 hs ckn ts vss npn13G2 Nx=1
XQs1  sn mp es vss npn13G2 Nx=1
XQs2  sp mn es vss npn13G2 Nx=1
XQs3  sn sp hs vss npn13G2 Nx=1
XQs4  sp sn hs vss npn13G2 Nx=1
XRs1  vdd25 sp vss rppd w=0.5u l=7.49u
XRs2  vdd25 sn vss rppd w=0.5u l=7.42u
* --- CML to CMOS: dividers, comparator, inverters
XRdp1 sp dp vss rhigh w=0.5u l=21.5u
XRdp2 dp vss vss rhigh w=0.5u l=9.2u
XRdn1 sn dn vss rhigh w=0.5u l=21.5u
XRdn2 dn vss vss rhigh w=0.5u l=9.2u
XMc1  o1 dp cs vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2  o2 dn cs vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc3  o1 o1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc4  o2 o1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRcs  cs vss vss rppd w=0.5u l=22u
XMi1n qb o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p qb o2 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n q qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2p q qb vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- estimated wire loads
Cwm1 mp vss 2f
Cwm2 mn vss 2f
Cws1 sp vss 2f
Cws2 sn vss 2f
Cwq  q vss 5f
.ends mpd_sampler
