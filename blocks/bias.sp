* bias: reference currents, the CML tail bias, the swing reference, vcm and the vint ladder
*
* Ports: en force tap vint vcm | vbcs vrefsw ib_ring ib_v2i ib_int ib_prop | vdd25 vdd12 vss
*   en, force, tap : 1.2 V CMOS inputs from the logic
*   vint           : the integral node; the ladder drives it only while force is high
*   vcm            : common mode of the proportional path, 0.60 V at typical
* Bias pins this block adds (outputs):
*   vbcs    base bias of every CML tail. A tail is an npn13G2 whose base is on vbcs and whose emitter
*           goes to vss through rppd: Nx=1 with rppd w=1u l=7.42u (2.0 kOhm) carries 100 uA, the
*           unit tail; Nx=k with 2.0/k kOhm carries k units.
*   vrefsw  vdd25 less the CML swing of the ring's replica, 0.40 V at typical
*   ib_ring 50 uA sunk from the ring's replica amplifier (an npn collector)
*   ib_v2i  20 uA sunk from v2i_prop's tail mirror
*   ib_int  10 uA sunk from cp_int's mirror
*   ib_prop 10 uA sunk from cp_prop's mirror
*
* Topology. A resistor reference: vdd25 - R1 - Q0 (diode) - RE0 - vss sets 100 uA,
*   Iref = (vdd25 - Vbe - Iref*RE0)/R1 = (2.5 - 0.86 - 0.20)/14.4k.
* Every rppd in the CML blocks carries a current that goes as 1/R1, so a CML swing (I*R) goes as a ratio
* of two rppd and holds over the resistor corners; it moves with vdd25 by about 1.7 times its 5%.
* A bandgap is later work; the supply figure is what the corners show.
* The sinks are npn13G2 with their bases on vbcs and emitter rppd scaled to their current. A sink at a
* tenth of the unit current runs its Vbe about 60 mV lower, so its resistor is 1.3 times the scaled one
* (26 kOhm for 10 uA) to land near the named current; each user's current is simulated, not assumed.
* vrefsw: R_sw (4.0 kOhm, rppd) from vdd25 into a unit sink (100 uA): 0.40 V below vdd25, a ratio of rppd.
* vcm: a 4.0 k / 4.0 k rppd divider of vdd12 with 10 pF cap_cmim to vss (Thevenin 2 kOhm, 20 ns).
* Ladder: vdd12 - Rt - tap1 - Rm - tap0 - Rb - vss, 50 uA; tap1 = 0.66 V and tap0 = 0.54 V at typical,
*   the two calibration points of the bandwidth trim. A transmission gate picks the tap (tap high: tap1),
*   a second one, closed while force is high, joins it to vint. Thevenin about 6 kOhm: with the 40 pF
*   of the integral capacitor the forced node settles in about 1 us (4 tau).
* en low: an sg13_hv_nmos pulls vbcs to vss, which stops every tail, sink and the swing reference.
*
* Sizes. Reference npn Nx=1 at 100 uA sits below the npn13G2's peak-fT current; the tails need no speed.
* Switch and inverter MOS are minimum-width single fingers; the hv shunt is 10u/0.45u (about 1 kOhm at a 1.2 V gate).
* Junctions: every MOS has as/ad = w*0.34u and ps/pd = 2*(w+0.34u) (single finger, the kit's layout rule).
* Wire loads (estimate): vbcs runs to every CML block, about 400 um of Metal2 at 0.1 fF/um: 40 fF;
*   vint 200 um: 20 fF; the other outputs 100 um: 10 fF each. Plain capacitors Cw*: the parasitics a layout would add, dropped once the block is drawn.
.subckt bias en force tap0 tap1 tap2 tap3 vint vcm vbcs vrefsw ib_ring ib_v2i ib_int ib_prop vdd25 vdd12 vss
* --- reference current
XR1   vdd25 vbcs vss rppd w=1u l=55.1u
XQ0   vbcs vbcs e0 vss npn13G2v Nx=1
XRE0  e0 vss vss rppd w=1u l=7.42u
* --- swing reference: vdd25 - 100 uA * 4.0 kOhm
XRsw  vdd25 vrefsw vss rppd w=1u l=15.1u
XQsw  vrefsw vbcs esw vss npn13G2v Nx=1
XREsw esw vss vss rppd w=1u l=7.42u
* --- current sinks
XQr   ib_ring vbcs er vss npn13G2v Nx=1
XREr  er vss vss rppd w=1u l=15.1u
XQv   ib_v2i vbcs ev vss npn13G2v Nx=1
XREv  ev vss vss rppd w=1u l=48.8u
XQi   ib_int vbcs ei vss npn13G2v Nx=1
XREi  ei vss vss rppd w=1u l=99.7u
XQp   ib_prop vbcs ep vss npn13G2v Nx=1
XREp  ep vss vss rppd w=1u l=99.7u
* --- enable: en low pulls vbcs down
XMi1  enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2  enb en vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMsh  vbcs enb vss vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* --- vcm
XRc1  vdd12 vcm vss rppd w=1u l=15.1u
XRc2  vcm vss vss rppd w=1u l=15.1u
XCc   vcm vss cap_cmim w=81.6u l=81.6u
* --- ladder, 24 kOhm in all
XRt   vdd12 lt1 vss rppd w=1u l=41.2u
XRm   lt1 lt0 vss rppd w=1u l=8.96u
XRb   lt0 vss vss rppd w=1u l=41.2u
* --- tap select (tap high: tap1) and force switch
XMi3  tapb tap0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi4  tapb tap0 vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi5  forceb force vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi6  forceb force vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt1n tsel tap0 lt1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1p tsel tapb lt1 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt0n tsel tapb lt0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt0p tsel tap0 lt0 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfn  vint force tsel vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfp  vint forceb tsel vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- estimated wire loads
Cwbc vbcs vss 40f
Cwvi vint vss 20f
Cwvc vcm vss 10f
Cwsw vrefsw vss 10f
.ends bias
