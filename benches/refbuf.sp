* refbuf bench
Vdd vdd12 0 {vdd}
V25 vdd25 0 {vdd25}
Vin src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rs src ref_in 50
Xdut ref_in ref vdd12 0 refbuf
C1 ref 0 10f
.control
tran 10p 30n
meas tran tpd trig v(ref_in) val=0.6 rise=2 targ v(ref) val=0.6 rise=2
let tpd_ps = tpd*1e12
print tpd_ps
echo "vddval = $&vdd"
.endc
.end
