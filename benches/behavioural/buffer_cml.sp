* Behavioural stand-in for the output buffer (development only)
.subckt buffer_cml inp inn outp outn ibias vdd vss
cinp inp vss 15f
cinn inn vss 15f
bp outp 0 v = v(vdd) - 0.2 + 0.2*tanh((v(inp) - v(inn))/0.05)
bn outn 0 v = v(vdd) - 0.2 - 0.2*tanh((v(inp) - v(inn))/0.05)
ribias ibias vss 10k
.ends buffer_cml
