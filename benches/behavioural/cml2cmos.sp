* Behavioural stand-in for the CML to CMOS converter (development only)
.subckt cml2cmos inp inn out vdd vss
bout out 0 v = v(vdd)*(0.5 + 0.5*tanh((v(inp) - v(inn))/0.03))
.ends cml2cmos
