.subckt vco tankp tankn vctrl b0 b1 b2 b3 vmid vref itail ib_amp vdd vss
xcoil tankp tankn vdd coil
xcore tankp tankn vctrl vb vcs itail vmid vdd vss vco_core
xbank tankp tankn b0 b1 b2 b3 vdd vss cap_bank
xamp vcs vref vb ib_amp vdd vss dynbias_amp
.ends vco
