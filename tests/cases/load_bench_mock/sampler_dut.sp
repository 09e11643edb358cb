* a stand-in of the sampler_load bench's stimulus, DUT and loads, for tests/test_load_benches.py (see README.md)
Vd25 vdd25 0 2.5
* the clock: ckp - ckn rises through 0 at 41.30 ns and falls at 46.30 ns (10 ns period); ckh is 1 V while it
* is high (it closes the switches of the cells' clocked capacitors)
Vckp ckp 0 pulse(1.4 1.8 1.29n 20p 20p 4.98n 10n)
Vckn ckn 0 pulse(1.8 1.4 1.29n 20p 20p 4.98n 10n)
Bckh ckh 0 V=(v(ckp) - v(ckn) + 0.4)/0.8
.model swck sw vt=0.5 vh=0 ron=1 roff=1e15
* the stand-ins: ideal sines behind 50 Ohm, 2 GHz, 2.3 V +- 0.2 V, ip rising through in at t = 0
Vsp sp 0 sin(2.3 0.2 {fin} 0 0 0)
Vsn sn 0 sin(2.3 -0.2 {fin} 0 0 0)
Rspd1 sp ipd1 50
Rsnd1 sn ind1 50
Rspm1 sp ipm1 50
Rsnm1 sn inm1 50
Rspd2 sp ipd2 50
Rsnd2 sn ind2 50
Rspm2 sp ipm2 50
Rsnm2 sn inm2 50
* the bench's step bound, as the bench's: 2 ps from 39.5 to 49 ns
Vbs nbs 0 pwl(0 0 39.5n 0 39.51n 1 49n 1 49.01n 0)
Nbs nbs step_bound_m
* the meters, as the bench's
Vmpd1 ipd1 ipxd1 0
Vmnd1 ind1 inxd1 0
Vmpm1 ipm1 ipxm1 0
Vmnm1 inm1 inxm1 0
Vmpd2 ipd2 ipxd2 0
Vmnd2 ind2 inxd2 0
Vmpm2 ipm2 ipxm2 0
Vmnm2 inm2 inxm2 0
Vmsl vdd25 vddm 0
* the "sampler": CSP on inp plus CSH more while the clock is high, CSN on inn; its master holds
* mp - mn = -0.25 V
.subckt mock_smp inp inn ckh vss
Cp inp vss {csp}
Ch inp xh {csh}
Sh xh vss ckh vss swck
Cn inn vss {csn}
Vmp mp vss 2.25
Vmn mn vss 2.50
.ends mock_smp
* the "load cell": CLP on inp plus CLH more while the clock is high, CLN on inn, 0.3 mA from its vdd25, its master
* at mp - mn = -0.26 V, and DC levels on the nodes the bench reads for each HBT's collector-emitter voltage
.subckt mock_sl inp inn ckh vdd25 vss
Cp inp vss {clp}
Ch inp xh {clh}
Sh xh vss ckh vss swck
Cn inn vss {cln}
Rs vdd25 vss 8.333333k
Vtd td vss 1.20
Vetm etm vss 0.20
Van an vss 2.45
Vap ap vss 2.40
Vtm tm vss 0.85
Vk1 k1 vss 1.60
Vk2 k2 vss 1.65
Vmp mp vss 2.24
Vmn mn vss 2.50
Vhm hm vss 2.20
Vhm3 hm3 vss 1.70
Vhm4 hm4 vss 1.66
Vts ts vss 1.50
Vets ets vss 0.10
.ends mock_sl
Xsm1 ipxd1 inxd1 ckh 0 mock_smp
Xsl1 ipxm1 inxm1 ckh vddm 0 mock_sl
Xsm2 ipxd2 inxd2 ckh 0 mock_smp
Xsl2 ipxm2 inxm2 ckh vdd25 0 mock_sl
