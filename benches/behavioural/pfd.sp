* pfd, behavioural stand-in (not the IP): tri-state PFD of two XSPICE flip-flops, AND reset with 150 ps delay
.subckt pfd ref fb up upb dn dnb vdd12 vss
Aadc [ref fb] [dref dfb] pfd_adc
Ahi hi pfd_hi
Alo lo pfd_lo
Aup hi dref lo rst dup dupb pfd_ff
Adn hi dfb lo rst ddn ddnb pfd_ff
Aand [dup ddn] rstn pfd_and
Adel rstn rst pfd_del
Adac [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model pfd_hi d_pullup(load=0)
.model pfd_lo d_pulldown(load=0)
.model pfd_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=5p fall_delay=5p)
.model pfd_and d_and(rise_delay=20p fall_delay=20p input_load=0)
.model pfd_del d_buffer(rise_delay=150p fall_delay=150p input_load=0)
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=0 t_rise=30p t_fall=30p)
.ends pfd
