* a stand-in of the pump bench's DUT and loads, for tests/test_pump_deck.py (see README.md)
* the stand-in's values (SI units; tests/test_pump_deck.py sets some of them again):
*   cp_int    up m_iu0 + m_iu1 (vint0 - 0.6), dn m_id0 + m_id1 (vint0 - 0.6), while ref leads fb (fb leads ref);
*             m_iov0 + m_iov1 (vint0 - 0.6) while both are high; held: m_lk0 + m_lk1 (vint0 - 0.6) into vint
*   cp_prop   up m_ip0 + m_ipu x (the code's bit weights m_w0..m_w3), dn m_dnf times that; m_ipov while both are
*             high; held: m_ih0 + m_ih1 (vint0 - 0.6) into vprop, whose load is m_rp (to vcm) and m_cp
*   supplies  m_isi (cp_int) and m_isp (cp_prop) from vdd12 through the deck's meters
*   steering  gpi and gpdum follow up after m_tgpi and m_tgpd, gni and gndum follow dn after m_tgni and m_tgnd
.param m_iu0=20u m_iu1=10u m_id0=19u m_id1=-10u m_iov0=0.2u m_iov1=0.2u m_lk0=2n m_lk1=-20n
.param m_ip0=16u m_ipu=4u m_w0=1.05 m_w1=1.94 m_w2=4.08 m_w3=7.92 m_dnf=0.99 m_ipov=0.5u
.param m_ih0=1u m_ih1=2u m_rp=1k m_cp=1.52p m_isi=80u m_isp=75u
.param m_tgpi=50p m_tgpd=54p m_tgni=45p m_tgnd=57p
Vcm vcm 0 0.6
* the pfd's stand-in: up while ref leads fb, dn while fb leads ref (linear in the two inputs, so that a pulse's
* charge is its current times fb's delay exactly)
Bup up 0 V=max(v(ref)-v(fb), 0)
Bdn dn 0 V=max(v(fb)-v(ref), 0)
Bov ov 0 V=min(v(ref), v(fb))
Rup up 0 1meg
Rdn dn 0 1meg
Rov ov 0 1meg
* cp_int into vint through the deck's meter
Bci 0 vint_cp I=(1-v(hold)/{vdd})*((m_iu0 + m_iu1*(vint0-0.6))*v(up) - (m_id0 + m_id1*(vint0-0.6))*v(dn)
+ + (m_iov0 + m_iov1*(vint0-0.6))*v(ov))/{vdd} + (m_lk0 + m_lk1*(vint0-0.6))*v(hold)/{vdd}
Vmi vint_cp vint 0
Cint vint 0 69.6p
* cp_prop into vprop through the deck's meter, its current from the code's bits
Bcode code 0 V=m_w0*v(pc0)/{vdd} + m_w1*v(pc1)/{vdd} + m_w2*v(pc2)/{vdd} + m_w3*v(pc3)/{vdd}
Rcode code 0 1meg
Bcp 0 vprop_cp I=(1-v(hold)/{vdd})*((m_ip0 + m_ipu*v(code))*(v(up) - m_dnf*v(dn)) + m_ipov*v(ov))/{vdd}
+ + (m_ih0 + m_ih1*(vint0-0.6))*v(hold)/{vdd}
Vmp vprop_cp vprop 0
Rp vprop vcm {m_rp}
Cp vprop vcm {m_cp}
* the supplies through the deck's meters
Vsi vdd12 vdd12i 0
Rsi vdd12i 0 {vdd/m_isi}
Vsp vdd12 vdd12p 0
Rsp vdd12p 0 {vdd/m_isp}
* the steering switches' gates: delayed copies of up and dn (matched lossless lines), gpi and gndum inverted
Xcpp up dn steer_mock
.subckt steer_mock up dn
T1 up 0 u1 0 Z0=1k TD={m_tgpi}
R1 u1 0 1k
T2 up 0 u2 0 Z0=1k TD={m_tgpd}
R2 u2 0 1k
T3 dn 0 d1 0 Z0=1k TD={m_tgni}
R3 d1 0 1k
T4 dn 0 d2 0 Z0=1k TD={m_tgnd}
R4 d2 0 1k
Bgpi gpi 0 V={vdd}-v(u1)
Bgpd gpdum 0 V=v(u2)
Bgni gni 0 V=v(d1)
Bgnd gndum 0 V={vdd}-v(d2)
.ends
