* Behavioural stand-in for the charge pump (development only)
.subckt charge_pump up upb dn dnb vctrl icp0 icp1 icp2 iref en vdd vss
bup vdd vctrl i = 185u*(v(en) > 0.6)*v(up)/v(vdd)
bdn vctrl vss i = 185u*(v(en) > 0.6)*v(dn)/v(vdd)
riref iref vss 30k
.ends charge_pump
