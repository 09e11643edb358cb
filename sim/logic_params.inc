* The logic bench's fixed loop-model parameters (sim/logic_bench.py): one typical-corner set, so that no transistor
* corner bears on the bench. Where each value came from (runs of 2026-12-19, typical corner, schematic):
*   ring (c0_b, c1_b, c2_b, rprop, vlo, vhi): the ring bench (benches/ring.sp) of the ring before its second
*     revision, through model/params.py;
*   pumps (iiu*, iid*, ipu*, ipd*, ileak): the pump bench (benches/pump.sp) as it stood before cp_prop's hold;
*   lf (cint, rp, cp): sim/lf.sp; divider (dly_*, div5_high): sim/divchain.sp;
*   ladder (vt_0 .. vt_15): the architecture page's design voltages, vdd12 x (0.3125 + 0.025 k) at 1.2 V, with
*     rth 1.90 kOhm (a 0.45 us 30 mV settling) and no off leakage: the bias bench printed no taps then;
*   pfd (pfd_rst): a 150 ps overlap, and the flip-flops' clock delay pfd_ck 20 ps; mpd_q: the model's 0.7 ns;
*   iov3, iov6, iov9 (the integral pump's added current while up and dn are both on, model/params.py): 0, as
*     the model had it when this set was made (its static offset then comes from the pumps' up and dn
*     currents over the overlap alone): the pump run of this set is not at hand for its offsets.
* The logic's behaviour, not these values, is what the bench judges; the bench model measures every value anew
* at each corner.
.param m_c0_0 = 3346498091
.param m_c0_1 = 2947149556
.param m_c0_2 = 2600770066
.param m_c0_3 = 2309921559
.param m_c0_4 = 2048437773
.param m_c0_5 = 1848224727
.param m_c0_6 = 1683489381
.param m_c0_7 = 1542175683
.param m_c1_0 = 1378683333
.param m_c1_1 = 1314800000
.param m_c1_2 = 1220233333
.param m_c1_3 = 1126216667
.param m_c1_4 = 1021971127
.param m_c1_5 = 934050000
.param m_c1_6 = 855350000
.param m_c1_7 = 788750000
.param m_c2_0 = 111854544.4
.param m_c2_1 = 106671598.5
.param m_c2_2 = 98999270.02
.param m_c2_3 = 91371563.81
.param m_c2_4 = 82913974.52
.param m_c2_5 = 75780808.18
.param m_c2_6 = 69395764.97
.param m_c2_7 = 63992412.02
.param m_cint = 6.961e-11
.param m_cp = 1.5334e-12
.param m_div5_high = 2
.param m_dly_c2c = 1.846814898e-10
.param m_dly_d2a = 6.920163134e-11
.param m_dly_d2b = 9.871396879e-11
.param m_dly_d5 = 2.385025905e-10
.param m_iid3 = 2.162503e-05
.param m_iid6 = 2.139245e-05
.param m_iid9 = 1.900651e-05
.param m_iiu3 = 2.135181e-05
.param m_iiu6 = 2.113081e-05
.param m_iiu9 = 1.957376e-05
.param m_ileak = -2.320331013e-10
.param m_ioff = 0
.param m_iov3 = 0
.param m_iov6 = 0
.param m_iov9 = 0
.param m_ipd0 = 1.78735e-05
.param m_ipd1 = 4.36688e-06
.param m_ipd2 = 8.70654e-06
.param m_ipd4 = 1.732441e-05
.param m_ipd8 = 3.439764e-05
.param m_ipu0 = 1.730726e-05
.param m_ipu1 = 4.28039e-06
.param m_ipu2 = 8.54322e-06
.param m_ipu4 = 1.700725e-05
.param m_ipu8 = 3.364568e-05
.param m_mpd_q = 7e-10
.param m_pfd_ck = 2e-11
.param m_pfd_overlap = 1.5e-10
.param m_pfd_rst = 1.4e-10
.param m_rp = 12186.7
.param m_rprop = 0.3525580212
.param m_rth = 1900.680171
.param m_vcm = 0.6
.param m_vhi = 0.9
.param m_vlo = 0.3
.param m_vlog = 1.2
.param m_vt_0 = 0.375
.param m_vt_1 = 0.405
.param m_vt_10 = 0.675
.param m_vt_11 = 0.705
.param m_vt_12 = 0.735
.param m_vt_13 = 0.765
.param m_vt_14 = 0.795
.param m_vt_15 = 0.825
.param m_vt_2 = 0.435
.param m_vt_3 = 0.465
.param m_vt_4 = 0.495
.param m_vt_5 = 0.525
.param m_vt_6 = 0.555
.param m_vt_7 = 0.585
.param m_vt_8 = 0.615
.param m_vt_9 = 0.645
