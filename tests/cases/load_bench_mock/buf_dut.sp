* a stand-in of the buf_load bench's stimulus, DUT and loads, for tests/test_load_benches.py (see README.md)
Vd25 vdd25 0 2.5
* the stand-ins: ideal sines behind 50 Ohm, 2 GHz, 2.3 V +- 0.2 V, ip high at t = 0
Vspd spd 0 sin(2.3 0.2 {fin} 0 0 90)
Vsnd snd 0 sin(2.3 -0.2 {fin} 0 0 90)
Vspm spm 0 sin(2.3 0.2 {fin} 0 0 90)
Vsnm snm 0 sin(2.3 -0.2 {fin} 0 0 90)
Rspd spd ipd 50
Rsnd snd ind 50
Rspm spm ipm 50
Rsnm snm inm 50
* the meters, as the bench's
Vmpd ipd ipxd 0
Vmnd ind inxd 0
Vmpm ipm ipxm 0
Vmnm inm inxm 0
Vmbf vdd25 vddb 0
Vmbl vdd25 vddm 0
* the "buffer": CBP on inp, with RBP to ground, CBN on inn; 1 mA from its vdd25
.subckt mock_buf inp inn vdd25 vss
Cp inp vss {cbp}
Rp inp vss {rbp}
Cn inn vss {cbn}
Rs vdd25 vss 2.5k
.ends mock_buf
* the "load cell": CLP on inp, with RLP to ground, CLN on inn, 0.4 mA from its vdd25, and DC levels on the nodes
* the bench reads for each HBT's collector-emitter voltage
.subckt mock_bl inp inn vdd25 vss
Cp inp vss {clp}
Rp inp vss {rlp}
Cn inn vss {cln}
Rs vdd25 vss 6.25k
Vci ci vss 2.35
Vaip aip vss 1.30
Vain ain vss 1.35
Vesi1 esi1 vss -0.15
Vesi2 esi2 vss 0.20
Vcp cp vss 1.60
Vcn cn vss 1.55
Vt t vss 0.70
Vet1 et1 vss 0.20
Vet2 et2 vss 0.25
Vet3 et3 vss 0.30
Vvt vt vss 2.70
Vce ce vss 1.60
Vee ee vss 0.21
.ends mock_bl
Xbf ipxd inxd vddb 0 mock_buf
Xbl ipxm inxm vddm 0 mock_bl
