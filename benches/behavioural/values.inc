* Values of the behavioural stand-ins (benches/behavioural/*.sp), from the transistor blocks' benches at typ.
* Each line names the bench and figure it comes from; update them when a block's bench moves.
* pumps: the designed currents (benches/pump.sp measures the transistor pumps)
.param bhv_iint=20u bhv_iprop_lsb=4u bhv_iprop_off=4
* V-to-Is: current into ictl = i0 + g*(v - v0) (benches/v2i.sp)
.param bhv_gint=250u bhv_vint0=0.6 bhv_iint0=300u bhv_gprop=100u bhv_iprop0=20u
* ring: f = f0 + kf*(ictl - i0) (benches/ring.sp, in the band that holds 2.0 GHz)
.param bhv_f0=2.0g bhv_i0=320u bhv_kf=3.2e12
* CML levels
.param bhv_swing=0.4
