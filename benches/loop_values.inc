* loop values printed by model/loop_design.py --k-int 800.8 --k-prop 273 --i-int 19.97 --i-prop 52.01
* gains and currents from: the jitter bench in the whole run of e46b08e (.ci/run in a clean clone, 2026-12-21, typ, schematic): K_int and K_prop at 2.0 GHz in band 4 (benches/jitter_ring.sp), the pumps' mean of up and dn at pc 9 (benches/pump_noise.sp)
.param kint=8.008e+08 kprop=2.73e+08 iint=1.997e-05 iprop=5.201e-05
.param rp=12628.7 cint=5.96857e-11 cp=1.47202e-12 nfb=20
