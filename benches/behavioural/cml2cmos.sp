* cml2cmos, behavioural stand-in (not the IP): the sign of inp - inn as a 1.2 V level
.subckt cml2cmos inp inn out vbcs vdd25 vdd12 vss
Bd d vss V = v(inp) - v(inn)
Aadc [d] [dd] c2c_adc
Adac [dd] [out] c2c_dac
.model c2c_adc adc_bridge(in_low=-0.05 in_high=0.05 rise_delay=1p fall_delay=1p)
.model c2c_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=0 t_rise=40p t_fall=40p)
.ends cml2cmos
