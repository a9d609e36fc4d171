.subckt cell a b c vss
xm1 a g b vss sg13_lv_nmos w=4u l=0.13u ng=2  ; drawn source first in the layout
xc1 c a cap_cmim w=4u l=4u
xr1 c g vss rppd w=0.5u l=15u
.ends cell
