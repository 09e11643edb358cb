* cp_int, behavioural stand-in (not the IP): bhv_iint into vint while up, out while dn, none while hold
.subckt cp_int up upb dn dnb hold vint ib_int vdd12 vss
Bcp vss vint I = {bhv_iint}*(v(up)-v(dn))/1.2*(1-v(hold)/1.2)
Rib ib_int vdd12 10k
.ends cp_int
