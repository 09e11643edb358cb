* cml_div2, behavioural stand-in (not the IP): an XSPICE toggle flip-flop on the sign of inp - inn, CML outputs
.subckt cml_div2 inp inn outp outn vbcs vdd25 vss
Bd d vss V = v(inp) - v(inn)
Aadc [d] [dclk] d2_adc
Alo lo d2_lo
Aff qb dclk lo lo q qb d2_ff
Adac [q qb] [outp outn] d2_dac
.model d2_adc adc_bridge(in_low=-0.05 in_high=0.05 rise_delay=1p fall_delay=1p)
.model d2_lo d_pulldown(load=0)
.model d2_ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=5p fall_delay=5p)
.model d2_dac dac_bridge(out_low=2.1 out_high=2.5 out_undef=2.3 input_load=0 t_rise=30p t_fall=30p)
.ends cml_div2
