* loop_model: the opphase loop model's netlist (the loop's blocks as the model has them; included by a run deck)
*
* What each block is here (model/va/*.va are the Verilog-A modules; the .param m_* values come from the
* block benches at the run's corner, written by model/params.py into the run's params.inc):
*   ring, v2i_int, v2i_prop: ring_osc, a phase integrator with the ring bench's tuning curve in every band
*     and K_prop as a share of K_int (rprop); outputs d0..d9, sampler k's input pk - p(k+5) as a level
*   cp_int, cp_prop, lf: pumps_lf, the pump bench's currents (cp_int at vint 0.3, 0.6, 0.9 V, up and dn;
*     cp_prop's at pc = 0 and each bit, up and dn), its hold and hold leakage; lf's C_int, rp, cp
*   bias: ladder, the bias bench's sixteen tap voltages, the force switch's Thevenin resistance and
*     its off leakage, and vcm behind its Thevenin resistance
*   pfd: XSPICE tri-state PFD (two flip-flops reset by their AND) whose up-and-dn overlap at zero phase
*     error is the pfd bench's reset delay and whose clock-to-output delay is the mean of the bench's ref to
*     up and fb to dn; cp_int's overlap current (iov) sets its static offset to the pump bench's
*   cml_div2, cml_div2, cml2cmos, div5: XSPICE dividers 2 x 2 x 5 (d_fdiv) and a buffer, each with the
*     stage delay of the divider chain's deck
*   ref2cml, mpd_sampler x10: XSPICE flip-flops clocked by the reference, q_k from sampler k's input
* Digital nets (XSPICE): refd (the reference, from the run deck), fbd (fb: the logic's clock), q0d..q9d,
*   upd dnd. Analog nets the logic drives (through dac_bridges or the stand-in's sources): en b0 b1 b2
*   pc0..pc3 hold frc tap0..tap3. Observed: fghz (ring frequency, GHz), pherr (ring phase less 2.0 GHz
*   x t, cycles), vint, vprop, vcm.
* Every XSPICE delay is given (their default is 1 ns).

Nosc vint vprop vcm b0 b1 b2 en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 pherr fghz m_ring
.model m_ring ring_osc fnom=2e9 ph0={m_ph0} vc=0.6 vlo={m_vlo} vhi={m_vhi} rprop={m_rprop} vlog={m_vlog}
+ c0_0={m_c0_0} c1_0={m_c1_0} c2_0={m_c2_0} c0_1={m_c0_1} c1_1={m_c1_1} c2_1={m_c2_1}
+ c0_2={m_c0_2} c1_2={m_c1_2} c2_2={m_c2_2} c0_3={m_c0_3} c1_3={m_c1_3} c2_3={m_c2_3}
+ c0_4={m_c0_4} c1_4={m_c1_4} c2_4={m_c2_4} c0_5={m_c0_5} c1_5={m_c1_5} c2_5={m_c2_5}
+ c0_6={m_c0_6} c1_6={m_c1_6} c2_6={m_c2_6} c0_7={m_c0_7} c1_7={m_c1_7} c2_7={m_c2_7}
+ known={m_known_band}

Npmp upa dna hold pc0 pc1 pc2 pc3 vint vprop vcm m_pumps
.model m_pumps pumps_lf vlog={m_vlog} iiu3={m_iiu3} iiu6={m_iiu6} iiu9={m_iiu9}
+ iid3={m_iid3} iid6={m_iid6} iid9={m_iid9} ileak={m_ileak}
+ iov3={m_iov3} iov6={m_iov6} iov9={m_iov9}
+ ipu0={m_ipu0} ipu1={m_ipu1} ipu2={m_ipu2} ipu4={m_ipu4} ipu8={m_ipu8}
+ ipd0={m_ipd0} ipd1={m_ipd1} ipd2={m_ipd2} ipd4={m_ipd4} ipd8={m_ipd8}
+ cint={m_cint} rp={m_rp} cp={m_cp} known_pc={m_known_pc} hold_known={m_hold_known}

* vcm's rcm and ccm are design values ("The loop model", Structure): the bias block's divider of two 4.0 kOhm rppd
* and its 10 pF cap_cmim, as its header gives them. The ring reads vprop - vcm, which cp_prop's current sets
* across rp || cp alone, so vcm's impedance moves vprop and vcm together and enters no figure but vprop's
* compliance, 0.15 V or more away
Nlad frc tap0 tap1 tap2 tap3 vint vcm m_ladder
.model m_ladder ladder vlog={m_vlog} rth={m_rth} ioff={m_ioff} vcmv={m_vcm} rcm=2e3 ccm=10e-12
+ vt_0={m_vt_0} vt_1={m_vt_1} vt_2={m_vt_2} vt_3={m_vt_3} vt_4={m_vt_4} vt_5={m_vt_5} vt_6={m_vt_6}
+ vt_7={m_vt_7} vt_8={m_vt_8} vt_9={m_vt_9} vt_10={m_vt_10} vt_11={m_vt_11} vt_12={m_vt_12}
+ vt_13={m_vt_13} vt_14={m_vt_14} vt_15={m_vt_15} known={m_ladder_known}

* ---- pfd: up set by ref, dn by fb, both reset by their AND; overlap = and + buffer + reset delays
Apfhi pfhi m_pfhi
.model m_pfhi d_pullup(load=0)
Apfup pfhi refd NULL pfrst upd NULL m_pfff
Apfdn pfhi fbd NULL pfrst dnd NULL m_pfff
.model m_pfff d_dff(clk_delay={m_pfd_ck} set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
Apfand [upd dnd] pfrstn m_pfand
.model m_pfand d_and(rise_delay=5p fall_delay=5p input_load=0)
Apfdel pfrstn pfrst m_pfdel
.model m_pfdel d_buffer(rise_delay={m_pfd_rst} fall_delay={m_pfd_rst} input_load=0)
Apfdac [upd dnd] [upa dna] m_pfdac
.model m_pfdac dac_bridge(out_low=0 out_high={m_vlog} out_undef={m_vlog/2} input_load=0 t_rise=20p t_fall=20p)

* ---- feedback divider: p0/p5 - cml_div2 - cml_div2 - cml2cmos - div5 - fb
Adv0 [d0] [dvin] m_dvadc
.model m_dvadc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
Adv1 dvin dv1 m_dv2a
.model m_dv2a d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={m_dly_d2a} fall_delay={m_dly_d2a})
Adv2 dv1 dv2 m_dv2b
.model m_dv2b d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={m_dly_d2b} fall_delay={m_dly_d2b})
Adv3 dv2 dv3 m_dvc2c
.model m_dvc2c d_buffer(rise_delay={m_dly_c2c} fall_delay={m_dly_c2c} input_load=0)
Adv5 dv3 fbd m_dv5
.model m_dv5 d_fdiv(div_factor=5 high_cycles={m_div5_high} i_count=0 rise_delay={m_dly_d5} fall_delay={m_dly_d5})

* ---- multiphase phase detector: ten samplers on the reference's rising edge (ref2cml and the sampler's
* ---- clock-to-q in the flip-flop's clock delay)
Amqa [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9] [md0 md1 md2 md3 md4 md5 md6 md7 md8 md9] m_mqadc
.model m_mqadc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
* the samplers' clock 2 ps after the edge: the bridges, evaluated at the edge's own time point (brk.inc), have
* passed the phases' levels on by then (1 ps)
Amqck refd mqck m_mqck
.model m_mqck d_buffer(rise_delay=2p fall_delay=2p input_load=0)
Amq0 md0 mqck NULL NULL q0d NULL m_mqff
Amq1 md1 mqck NULL NULL q1d NULL m_mqff
Amq2 md2 mqck NULL NULL q2d NULL m_mqff
Amq3 md3 mqck NULL NULL q3d NULL m_mqff
Amq4 md4 mqck NULL NULL q4d NULL m_mqff
Amq5 md5 mqck NULL NULL q5d NULL m_mqff
Amq6 md6 mqck NULL NULL q6d NULL m_mqff
Amq7 md7 mqck NULL NULL q7d NULL m_mqff
Amq8 md8 mqck NULL NULL q8d NULL m_mqff
Amq9 md9 mqck NULL NULL q9d NULL m_mqff
.model m_mqff d_dff(clk_delay={m_mpd_q - 2e-12} set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)

* ---- observation: the samplers' codes as levels (qa0..qa9), for the measurements
Amqo [q0d q1d q2d q3d q4d q5d q6d q7d q8d q9d] [qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9] m_obsdac
.model m_obsdac dac_bridge(out_low=0 out_high={m_vlog} out_undef={m_vlog/2} input_load=0 t_rise=20p t_fall=20p)
* ---- a time point at each reference edge: the run deck's Vbrk (brk.inc, written with the reference), a PWL
* ---- source whose corners are breakpoints. The samplers' inputs are then resolved at the edge, whatever the
* ---- time step between edges (a digital event alone places no analog time point)
Rbrk brk 0 1meg
