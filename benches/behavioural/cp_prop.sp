* cp_prop, behavioural stand-in (not the IP): bhv_iprop_lsb*(bhv_iprop_off + pc) into vprop while up, out while dn
.subckt cp_prop up upb dn dnb pc0 pc1 pc2 pc3 vprop vcm ib_prop vdd12 vss
Bcp vss vprop I = {bhv_iprop_lsb}*({bhv_iprop_off} + (v(pc0)+2*v(pc1)+4*v(pc2)+8*v(pc3))/1.2)*(v(up)-v(dn))/1.2
Rib ib_prop vdd12 10k
.ends cp_prop
