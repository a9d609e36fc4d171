.subckt cap_bank tankp tankn b0 b1 b2 b3 vmid vdd vss

* Bit k scales cap area and switch width by 2^k. The small pull devices hold an open switch's nodes
* at vmid, which keeps it off over the swing with its drain-gate voltage under the device limit at ff,
* and a closed one's at vss. Bias resistors were avoided
* because their own capacitance does not scale with the bit and spoils the binary weights.

* BIT 0
xcp0 tankp sp0 cap_cmim w=4.19u l=4.19u  ; 27 fF, about 12.5 fF differential a step
xcn0 tankn sn0 cap_cmim w=4.19u l=4.19u
xsw0 sp0 b0 sn0 vss sg13_lv_nmos w=6.4u l=0.13u ng=4 as=1.36p ad=1.36p ps=9.7u pd=9.7u  ; Q near 25 when closed
xup0 sp0 b0 vmid vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak, bias only
xun0 sn0 b0 vmid vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdp0 sp0 b0 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; one side suffices, the closed switch ties the other

* BIT 1
xcp1 tankp sp1 cap_cmim w=5.95u l=5.95u
xcn1 tankn sn1 cap_cmim w=5.95u l=5.95u
xsw1 sp1 b1 sn1 vss sg13_lv_nmos w=12.8u l=0.13u ng=8 as=2.45p ad=2.45p ps=17.46u pd=17.46u
xup1 sp1 b1 vmid vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xun1 sn1 b1 vmid vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdp1 sp1 b1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BIT 2
xcp2 tankp sp2 cap_cmim w=8.43u l=8.43u
xcn2 tankn sn2 cap_cmim w=8.43u l=8.43u
xsw2 sp2 b2 sn2 vss sg13_lv_nmos w=25.6u l=0.13u ng=16 as=4.62p ad=4.62p ps=32.98u pd=32.98u
xup2 sp2 b2 vmid vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xun2 sn2 b2 vmid vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdp2 sp2 b2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BIT 3
xcp3 tankp sp3 cap_cmim w=11.95u l=11.95u
xcn3 tankn sn3 cap_cmim w=11.95u l=11.95u
xsw3 sp3 b3 sn3 vss sg13_lv_nmos w=51.2u l=0.13u ng=32 as=8.98p ad=8.98p ps=64.02u pd=64.02u
xup3 sp3 b3 vmid vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xun3 sn3 b3 vmid vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdp3 sp3 b3 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends cap_bank
