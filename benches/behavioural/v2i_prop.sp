* v2i_prop, behavioural stand-in (not the IP): bhv_iprop0 + bhv_gprop*(vprop - vcm) into ictl
.subckt v2i_prop vprop vcm ictl ib_v2i vdd25 vss
Bv vdd25 ictl I = max({bhv_iprop0} + {bhv_gprop}*(v(vprop)-v(vcm)), 0)
Rib ib_v2i vdd25 10k
.ends v2i_prop
