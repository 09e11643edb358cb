* div5, behavioural stand-in (not the IP): XSPICE divide-by-5 counter, its input gated by rstb
.subckt div5 in rstb out vdd12 vss
Aadc [in rstb] [din drst] d5_adc
Aand [din drst] dg d5_and
Adiv dg dout d5_div
Adac [dout] [out] d5_dac
.model d5_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model d5_and d_and(rise_delay=10p fall_delay=10p input_load=0)
.model d5_div d_fdiv(div_factor=5 high_cycles=2 i_count=0 rise_delay=50p fall_delay=50p)
.model d5_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=0 t_rise=40p t_fall=40p)
.ends div5
