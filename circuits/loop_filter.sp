.subckt loop_filter vctrl hold vmid vss

* R1
* Two 1.875 kohm segments of the width and length that the bias block's V/R resistor repeats sixteen
* times, so that the pump current times R1 follows vmid alone.
xr1a vctrl r1a vss rppd w=2u l=14.25u ; 1.875 kohm
xr1b r1a zero vss rppd w=2u l=14.25u ; 1.875 kohm

* C1
xc1a zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1b zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1c zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1d zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1e zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1f zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1g zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1h zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1i zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1j zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1k zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1l zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1m zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1n zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1o zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1p zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1q zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1r zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1s zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1t zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1u zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1v zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1w zero vss cap_cmim w=51.6u l=51.6u ; 4 pF
xc1x zero vss cap_cmim w=51.6u l=51.6u ; 4 pF

* C2
* C2 is there so that the pump's charge reaches the filter. The pump's switched nodes follow vctrl through
* each pulse and hand part of its charge to the dump node, in proportion to their capacitance over C2's.
* The oscillator's vctrl port (about 1.3 pF through 1.3 kohm) adds little within a pulse.
xc2 vctrl vss cap_cmim w=25.8u l=25.8u ; 1.0 pF
xwire vctrl vss cap_cmim w=3.7u l=3.7u ; 20 fF, about 200 um of vctrl line

* PRESET
* The switch sits on C1, so C1 charges from vmid without R1 in the way and vctrl follows through R1.
* NMOS only, because the block has no vdd. At vmid = vdd/2 the gate still has about 0.6 V of drive.
* Through vmid's 2.5 kohm and the switch, C1 presets with a time constant near 0.35 us, and hold stays
* asserted through the 1.28 us of bias start-up and the band search that follows.
xhold zero hold vmid vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 0.4 to 1.1 kohm on, below vmid's 2.5 kohm

.ends loop_filter
