* Behavioural stand-in for the phase detector (development only)
.subckt pfd ref fb rst clr up upb dn dnb wide vdd vss
abridge [ref fb rst] [dref dfb drst] adc_pfd
apull one pull_one
aup one dref ~one reset dup dupb dff_pfd
adn one dfb ~one reset ddn ddnb dff_pfd
aboth [dup ddn] both and_pfd
adelay both late delay_pfd
areset [late drst] reset or_pfd
adac [dup dupb ddn ddnb] [up upb dn dnb] dac_pfd
rwide wide vss 10k
.model adc_pfd adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-12 fall_delay=1e-12)
.model pull_one d_pullup
.model dff_pfd d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
.model and_pfd d_and(rise_delay=20e-12 fall_delay=20e-12)
.model delay_pfd d_buffer(rise_delay=110e-12 fall_delay=110e-12)
.model or_pfd d_or(rise_delay=1e-12 fall_delay=1e-12)
.model dac_pfd dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.ends pfd
