* bias
.subckt bias en force tap vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 vss
XR1 vdd25 vbcs vss rppd w=1u l=55.1u
XQ0 vbcs vbcs e0 vss npn13G2 nx=1
XRE0 e0 vss vss rppd w=1u l=7.42u
XRsw vdd25 vrefsw vss rppd w=1u l=15.1u
XQsw vrefsw vbcs esw vss npn13G2 nx=1
XREsw esw vss vss rppd w=1u l=7.42u
XQr ib_ring vbcs er vss npn13G2 nx=1
XREr er vss vss rppd w=1u l=15.1u
XQv ib_v2i vbcs ev vss npn13G2 nx=1
XREv ev vss vss rppd w=1u l=48.8u
XQi ib_int vbcs ei vss npn13G2 nx=1
XREi ei vss vss rppd w=1u l=99.7u
XQp ib_prop vbcs ep vss npn13G2 nx=1
XREp ep vss vss rppd w=1u l=99.7u
XMi1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2 enb en vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMsh vbcs enb vss vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRc1 vdd12 vcm vss rppd w=1u l=15.1u
XRc2 vcm vss vss rppd w=1u l=15.1u
XCc vcm vss cap_cmim w=81.6u l=81.6u
XRt vdd12 tap1 vss rppd w=1u l=41.2u
XRm tap1 tap0 vss rppd w=1u l=8.96u
XRb tap0 vss vss rppd w=1u l=41.2u
XMi3 tapb tap vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi4 tapb tap vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi5 forceb force vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi6 forceb force vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt1n tsel tap tap1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1p tsel tapb tap1 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt0n tsel tapb tap0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt0p tsel tap tap0 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfn vint force tsel vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfp vint forceb tsel vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwbc vbcs vss 40f
Cwvi vint vss 20f
Cwvc vcm vss 10f
Cwsw vrefsw vss 10f
.ends bias
