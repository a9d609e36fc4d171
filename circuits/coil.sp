* Differential coil, pi model, 2.0 nH with Q = 11 at 6 GHz
.subckt coil tankp tankn ct
lp tankp np 1.0n
rp np ct 3.427
ln tankn nn 1.0n
rn nn ct 3.427
cw tankp tankn 10f
.ends coil
