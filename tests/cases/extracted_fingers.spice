* three fingers of one device (the second drawn the other way round), a finger of another length,
* a finger on another gate, a capacitor and a resistor
.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.30p ps=1.98u w=2u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.10p pd=1.00u as=0.20p ps=1.50u w=2u l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.30p ps=1.98u w=1u l=0.13u pre_layout=0
X3 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.30p ps=1.98u w=2u l=0.5u pre_layout=0
X4 d h s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.30p ps=1.98u w=2u l=0.13u pre_layout=0
X5 d s cap_cmim l=4u w=4u
X6 d b b rppd l=9.5u w=0.5u b=0
Cw0 d s 1.5e-15
.ends pair
