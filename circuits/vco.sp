.subckt vco tankp tankn vctrl b0 b1 b2 b3 hold vmid vref itail ib_amp vdd vss
xcoil tankp tankn vdd coil
xcore tankp tankn vctrl vb vcs itail vmid hold vdd vss vco_core
xbank tankp tankn b0 b1 b2 b3 vmid vdd vss cap_bank
xamp vcs vref vb ib_amp vdd vss dynbias_amp

* WIRE LOAD
* The route to the divider and buffer runs outside the drawn core, so its estimate stays here.
xwp tankp vss cap_cmim w=1.6u l=1.6u  ; 4 fF, 60 um route to the divider and buffer
xwn tankn vss cap_cmim w=1.6u l=1.6u
.ends vco
