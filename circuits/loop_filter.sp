.subckt loop_filter vctrl hold vmid vss

* R1
* Three 6 kohm segments of the width and length that the bias block's V/R resistor repeats five times,
* so that the pump current times R1 follows vmid alone.
xr1a vctrl r1a vss rppd w=2u l=46.14u ; 6 kohm
xr1b r1a r1b vss rppd w=2u l=46.14u ; 6 kohm
xr1c r1b zero vss rppd w=2u l=46.14u ; 6 kohm

* C1 AND C2
xc1a zero vss cap_cmim w=46.5u l=46.5u ; 3.25 pF
xc1b zero vss cap_cmim w=46.5u l=46.5u ; 3.25 pF
xc1c zero vss cap_cmim w=46.5u l=46.5u ; 3.25 pF
xc1d zero vss cap_cmim w=46.5u l=46.5u ; 3.25 pF
* The varactor port adds about 0.1 pF to reach 0.52 pF with the line below.
xc2 vctrl vss cap_cmim w=16.3u l=16.3u ; 0.40 pF
xwire vctrl vss cap_cmim w=3.7u l=3.7u ; 20 fF, about 200 um of vctrl line

* PRESET
* The switch sits on C1, so C1 charges from vmid without R1 in the way and vctrl follows through R1.
* NMOS only, because the block has no vdd. At vmid = vdd/2 the gate still has about 0.6 V of drive.
xhold zero hold vmid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.2 to 3.2 kohm on, below vmid's 6 kohm

.ends loop_filter
