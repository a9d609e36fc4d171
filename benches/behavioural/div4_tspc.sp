* Behavioural stand-in for the divide-by-4 (development only)
.subckt div4_tspc in out rstb vdd vss
abridge [in] [din] adc_cmos4
adiv din dout div_four
adac [dout] [out] dac_cmos4
cin in vss 2f
.model adc_cmos4 adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-12 fall_delay=1e-12)
.model div_four d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=30e-12 fall_delay=30e-12)
.model dac_cmos4 dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.ends div4_tspc
