* Behavioural stand-in for the divide-by-2 (development only)
.subckt div2_cml inp inn outp outn ibias vdd vss
bdiff diff 0 v = v(inp) - v(inn)
abridge [diff] [ddiff] adc_diff
adiv ddiff dout div_two
adac [dout] [outp] dac_cml
ainv dout doutb inv_zero
adacb [doutb] [outn] dac_cml
cinp inp vss 15f
cinn inn vss 15f
ribias ibias vss 10k
.model adc_diff adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
.model div_two d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.model inv_zero d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dac_cml dac_bridge(out_low=0.9 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.ends div2_cml
