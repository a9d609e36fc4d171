* Differential coil, pi model, 1.0 nH with Q = 11 at 6 GHz
.subckt coil tankp tankn ct
lp tankp np 0.5n
rp np ct 1.714
ln tankn nn 0.5n
rn nn ct 1.714
cw tankp tankn 5f
.ends coil
