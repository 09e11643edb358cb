* v2i_int, behavioural stand-in (not the IP): bhv_iint0 + bhv_gint*(vint - bhv_vint0) into ictl
.subckt v2i_int vint ictl vdd25 vdd12 vss
Bv vdd25 ictl I = max({bhv_iint0} + {bhv_gint}*(v(vint)-{bhv_vint0}), 0)
.ends v2i_int
