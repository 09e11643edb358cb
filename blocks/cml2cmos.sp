* cml2cmos: the 500 MHz CML clock of the second cml_div2 to a 1.2 V rail-to-rail CMOS clock for div5
*
* Ports: inp inn | out | vbcs | vdd25 vdd12 vss
*   inp, inn : CML in, high level near vdd25, about 0.4 V single-ended (a cml_div2's outputs)
*   out      : 1.2 V CMOS clock, in phase with inp (out high while inp is above inn)
* Bias pin: vbcs is on the port list of every CML block; this design draws no tail current and does
*   not use it (nor vdd25). Nothing in the cell connects to either.
*
* Topology. The CML pair is AC-coupled (cap_cmim) into two sg13_lv inverters, one a side, whose inputs
* rppd bias at their own switching threshold: a replica inverter with its input and output joined
* makes that threshold (vb), and 9.5 kOhm from vb to each input holds it there. An input then swings
* about 0.35 V peak to peak around the threshold, which the first inverter amplifies; a second inverter
* squares it, a weak cross-coupled inverter pair joins the two sides (a full-swing node holds its
* level when the input stops, and the two sides switch together), and a third inverter drives out
* (a matching dummy on the other side keeps the loads equal). The clock's duty cycle comes from the
* divider (whole input periods) and from the AC-coupled input's mean sitting at the threshold, which
* needs no matching between an NMOS and a PMOS path.
* Why not DC-coupled: a current switch of npn13G2 on a vbcs tail has its collectors above 1.2 V, so its
* current reaches the 1.2 V side only through sg13_hv_pmos mirrors, which are slow at these currents;
* the AC coupling needs no DC path across the two supplies.
*
* Sizes.
*   Coupling caps cap_cmim 100 fF (8.165 um square) against about 10 fF of inverter gate: 0.9 of the
*   CML swing reaches the inverter. Bias rppd w=0.5u l=18.5u (9.5 kOhm at typical): with the 110 fF on
*   the input node a time constant of about 1 ns, against half periods of 1.0 ns at 500 MHz and 1.33 ns
*   at 375 MHz: the AC-coupled input droops but keeps its sign for a half period. From the operating
*   point (the divider static) the input's mean starts half a swing off the threshold and settles with
*   that time constant: in a scratch run at 375 MHz the first high pulse was 53.6% of its period and
*   the second 50.0%; with 19 kOhm (2 ns) the first three were 56.3, 51.4 and 50.3%.
*   First and second inverters 2u/4u (l=0.13u): with 1u/2u the first inverter, driven 0.17 V either
*   side of its threshold, took 400 ps to swing its output and the out edges were 170 ps at slow.
*   Replica 2u/4u, equal to the first inverter, so its threshold is the first inverter's.
*   Cross-coupled pair 0.5u/1u: a quarter of the second inverter, so it holds but never delays a side.
*   Output inverter 4u/8u: out drives div5's input (about 10 fF of gate) and 10 fF of wire with
*   10-90% edges under 100 ps at every corner (the cml2cmos bench's figures).
*   Junctions: every MOS single finger, as/ad = w*0.34u, ps/pd = 2*(w+0.34u).
* Power: no current from vdd25; from vdd12 the replica's and the first inverters' crowbar current at
*   their threshold plus switching, about 0.2 mW at typical (the cml2cmos bench's power_mw).
* Wire loads (estimate): inp/inn 5 fF each (the wire from the divider, 30 um, and the coupling cap's
*   bottom plate, about 2% of its value); the inner nodes 2 fF each (20 um of Metal1); out 5 fF inside
*   the cell (the wire on to div5 is the bench's load). Plain capacitors Cw*, dropped once drawn.
.subckt cml2cmos inp inn out vbcs vdd25 vdd12 vss
* --- AC coupling and the threshold bias
XCp  inp ap cap_cmim w=8.165u l=8.165u
XCn  inn an cap_cmim w=8.165u l=8.165u
XRbp vb ap vss rppd w=0.5u l=18.5u
XRbn vb an vss rppd w=0.5u l=18.5u
XMrn vb vb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrp vb vb vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- first inverters: ap -> bp, an -> bn
XM1pn bp ap vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1pp bp ap vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1nn bn an vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1np bn an vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- second inverters: bp -> cp (in phase with inp), bn -> cn
XM2pn cp bp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2pp cp bp vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2nn cn bn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2np cn bn vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- weak cross-coupled pair between cp and cn
XMxpn cp cn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMxpp cp cn vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMxnn cn cp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMxnp cn cp vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- output inverter from cn (out in phase with inp) and its dummy on cp
XM3nn out cn vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3np out cn vdd12 vdd12 sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM3pn outd cp vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3pp outd cp vdd12 vdd12 sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* --- estimated wire loads
Cwip inp vss 5f
Cwin inn vss 5f
Cwap ap vss 2f
Cwan an vss 2f
Cwbp bp vss 2f
Cwbn bn vss 2f
Cwcp cp vss 2f
Cwcn cn vss 2f
Cwo  out vss 5f
.ends cml2cmos
