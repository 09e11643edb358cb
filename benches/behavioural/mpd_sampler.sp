* mpd_sampler, behavioural stand-in (not the IP): an XSPICE flip-flop taking the sign of inp - inn at ckp - ckn's rise
.subckt mpd_sampler inp inn ckp ckn q vbcs vdd25 vdd12 vss
Bd d vss V = v(inp) - v(inn)
Bc c vss V = v(ckp) - v(ckn)
Aadc [d c] [dd dc] smp_adc
Alo lo smp_lo
Aff dd dc lo lo dq dqb smp_ff
Adac [dq] [q] smp_dac
.model smp_adc adc_bridge(in_low=-0.05 in_high=0.05 rise_delay=1p fall_delay=1p)
.model smp_lo d_pulldown(load=0)
.model smp_ff d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=5p fall_delay=5p)
.model smp_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=0 t_rise=50p t_fall=50p)
.ends mpd_sampler
