* Behavioural stand-in for the oscillator (development only, never in the IP)
.subckt vco tankp tankn vctrl b0 b1 b2 b3 hold vmid vref itail ib_amp vdd vss
bfreq 0 phase i = 1e-9*(6.57e9 - 63e6*(8*(v(b3)>0.6) + 4*(v(b2)>0.6) + 2*(v(b1)>0.6) + (v(b0)>0.6)) + 250e6*(v(vctrl)-0.6))
cphase phase 0 1n
btankp tankp 0 v = v(vdd) + 0.4*sin(6.283185307*v(phase))
btankn tankn 0 v = v(vdd) - 0.4*sin(6.283185307*v(phase))
rtail itail vss 5k
ramp ib_amp vss 30k
rvmid vmid vss 1meg
rvref vref vss 1meg
.ic v(phase)=0
.ends vco
