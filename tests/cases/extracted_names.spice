* a device, a capacitor, a resistor in three segments and a parasitic, extracted
.subckt cell a b c vss
X7 b g a vss sg13_lv_nmos w=4e-06 ng=2 as=1e-12 ad=1e-12 ps=5e-06 pd=5e-06 l=0.13u pre_layout=0
X3 a c cap_cmim l=4u w=4u
X1 net_5 g vss rppd l=5u w=0.5u b=0
X2 c net_4 vss rppd l=5u w=0.5u b=0
X9 net_4 net_5 vss rppd l=5u w=0.5u b=0
Cw0 a net_4 1e-15
.ends cell
