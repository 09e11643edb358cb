* refbuf: output edges and delay of the reference buffer, from a 50 Ohm source, loaded by its three users
*------------------------------------------------------------ models
* supplied by signoff: the kit's models at the corner, and the cells
*------------------------------------------------------------ parameters
.param tedge=200p
*------------------------------------------------------------ stimulus
Vd25 vdd25 0 {vdd25}
Vd12 vdd12 0 {vdd}
* 100 MHz reference, 0 to vdd, 200 ps edges, behind 50 Ohm, with 100 fF of pad and wire
Vref src 0 pulse(0 {vdd} 2n {tedge} {tedge} {5n-tedge} 10n)
Rs src ref_in 50
Cpad ref_in 0 100f
*------------------------------------------------------------ DUT
Xdut ref_in ref vdd12 0 refbuf
*------------------------------------------------------------ loads
* the pfd's ref input (the real block; fb held low, its outputs open)
Xpfd ref fbl up upb dn dnb vdd12 0 pfd
Vfb fbl 0 0
* ref2cml's input: about one inverter, 1u NMOS / 2u PMOS
XMln lo ref 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlp lo ref vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the logic's ref input (an sg13g2 standard-cell input, about 5 fF) and 30 fF of wire
Clog ref 0 5f
Cwire ref 0 30f
*------------------------------------------------------------ measures
.option method=trap
.control
tran 1p 32n 0 5p
let v10 = 0.1*v(vdd12)[0]
let v50 = 0.5*v(vdd12)[0]
let v90 = 0.9*v(vdd12)[0]
meas tran trise trig v(ref) val=$&v10 rise=3 targ v(ref) val=$&v90 rise=3
meas tran tfall trig v(ref) val=$&v90 fall=3 targ v(ref) val=$&v10 fall=3
meas tran tdr trig v(ref_in) val=$&v50 rise=3 targ v(ref) val=$&v50 rise=3
meas tran tdf trig v(ref_in) val=$&v50 fall=3 targ v(ref) val=$&v50 fall=3
meas tran thi trig v(ref) val=$&v50 rise=2 targ v(ref) val=$&v50 fall=2
meas tran tin trig v(ref_in) val=$&v10 rise=3 targ v(ref_in) val=$&v90 rise=3
meas tran idd avg i(vd12) from=12n to=32n
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
let delay_rise_ps = tdr*1e12
let delay_fall_ps = tdf*1e12
let duty_pct = thi/10n*100
let in_edge_ps = tin*1e12
let power_uw = -idd*v(vdd12)[0]*1e6
print rise_ps fall_ps delay_rise_ps delay_fall_ps duty_pct in_edge_ps power_uw
.endc
.end
