* refbuf
.subckt refbuf ref_in ref vdd12 vss
XM1 mid ref_in vss vss sg13_lv_nmos w=1u l=0.13u
XM2 mid ref_in vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XM3 ref mid vss vss sg13_lv_nmos w=1u l=0.13u
XM4 ref mid vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
.ends refbuf
