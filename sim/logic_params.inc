* The logic bench's fixed loop-model parameters (sim/logic_bench.py): one typical-corner set, so that no
* transistor corner bears on the bench. The logic's behaviour, not these values, is what the bench judges; the
* bench model measures every value anew at each corner.
* Written by `make logic-params` (sim/logic_bench.py --write-params) at commit 732b923b9f53 on 2026-12-21, from
* build/signoff/model-typ-749947b/params.inc.
* The run: the bench model at the typical corner (signoff sim signoff/opphase.toml model --corner typ,
* MODEL_BENCH_WORKERS=1), 2026-12-21, 42 minutes: its block benches (ring, pump with cp_prop before its
* cascodes, pfd, bias with its tap voltages, the loop filter, the divider chain) on the schematic blocks,
* through model/params.py
* Its commit: 749947b
.param m_c0_0 = 3135705448
.param m_c0_1 = 2822891776
.param m_c0_2 = 2499584239
.param m_c0_3 = 2256886834
.param m_c0_4 = 1976874309
.param m_c0_5 = 1807081096
.param m_c0_6 = 1646541094
.param m_c0_7 = 1521165697
.param m_c1_0 = 955916666.7
.param m_c1_1 = 932316666.7
.param m_c1_2 = 871133333.3
.param m_c1_3 = 823050000
.param m_c1_4 = 734775929
.param m_c1_5 = 685300000
.param m_c1_6 = 629516666.7
.param m_c1_7 = 588800000
.param m_c2_0 = 299883906
.param m_c2_1 = 292480268.9
.param m_c2_2 = 273286234.9
.param m_c2_3 = 258201847
.param m_c2_4 = 230509084.5
.param m_c2_5 = 214987820.6
.param m_c2_6 = 197487839.2
.param m_c2_7 = 184714473.6
.param m_cint = 6.961e-11
.param m_cp = 1.533367139e-12
.param m_div5_high = 2
.param m_dly_c2c = 1.892696427e-10
.param m_dly_d2a = 6.364115249e-11
.param m_dly_d2b = 8.965755462e-11
.param m_dly_d5 = 2.386436961e-10
.param m_iid3 = 2.042474e-05
.param m_iid6 = 2.015374e-05
.param m_iid9 = 1.813844e-05
.param m_iiu3 = 2.008471e-05
.param m_iiu6 = 1.991907e-05
.param m_iiu9 = 1.837904e-05
.param m_ileak = 9.430564771e-12
.param m_ioff = 1.905664243e-10
.param m_iov3 = 3.836539534e-07
.param m_iov6 = 6.356646862e-08
.param m_iov9 = -9.987526091e-07
.param m_ipd0 = 1.569051e-05
.param m_ipd1 = 3.81301e-06
.param m_ipd2 = 7.57679e-06
.param m_ipd4 = 1.49388e-05
.param m_ipd8 = 2.900054e-05
.param m_ipu0 = 1.542535e-05
.param m_ipu1 = 3.80609e-06
.param m_ipu2 = 7.56024e-06
.param m_ipu4 = 1.49099e-05
.param m_ipu8 = 2.886559e-05
.param m_mpd_q = 7e-10
.param m_pfd_ck = 1.26625e-10
.param m_pfd_overlap = 2.1652e-10
.param m_pfd_rst = 2.0652e-10
.param m_pfd_skew = 3e-14
.param m_rp = 12186.72289
.param m_rprop = 0.3566579045
.param m_rth = 989.3040291
.param m_vcm = 0.5999994394
.param m_vhi = 0.9
.param m_vlo = 0.3
.param m_vlog = 1.2
.param m_vt_0 = 0.375115
.param m_vt_1 = 0.4051
.param m_vt_10 = 0.674961
.param m_vt_11 = 0.704946
.param m_vt_12 = 0.73493
.param m_vt_13 = 0.764915
.param m_vt_14 = 0.794899
.param m_vt_15 = 0.824884
.param m_vt_2 = 0.435084
.param m_vt_3 = 0.465069
.param m_vt_4 = 0.495053
.param m_vt_5 = 0.525038
.param m_vt_6 = 0.555023
.param m_vt_7 = 0.585007
.param m_vt_8 = 0.614992
.param m_vt_9 = 0.644976
