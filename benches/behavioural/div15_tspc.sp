* Behavioural stand-in for the divide-by-15 (development only)
.subckt div15_tspc in out rstb vdd vss
abridge [in] [din] adc_cmos
adiv din dout div_fifteen
adac [dout] [out] dac_cmos
cin in vss 5f
.model adc_cmos adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-12 fall_delay=1e-12)
.model div_fifteen d_fdiv(div_factor=15 high_cycles=7 i_count=0 rise_delay=30e-12 fall_delay=30e-12)
.model dac_cmos dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.ends div15_tspc
