.subckt cml2cmos inp inn out vdd vss

* PREAMPLIFIER BIAS
xrref vdd ref vss rppd w=0.5u l=25u    ; 13 k, about 50 uA
xnref ref ref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; same density as the ibias diode

* PREAMPLIFIER
* Inverters biased at vdd/2 have too little gain at 3.5 GHz in the slow corner, so a CML stage drives them hard.
xnt tail ref vss vss sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  ; 12x, 600 uA (450 uA at ss)
xnap pn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; headroom over the tail at 0.9 V input
xnan pp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrlp vdd pp vss rppd w=1u l=4.5u       ; 1.2 k, 0.7 V swing
xrln vdd pn vss rppd w=1u l=4.5u

* INPUT COUPLING
xcp pp gp cap_cmim w=5.7u l=5.7u       ; 50 fF, twice the gate
xcn pn gn cap_cmim w=5.7u l=5.7u

* SELF-BIASED FIRST STAGE
* Each inverter is held at its own trip point by a feedback resistor, so the CML common mode drops out.
xn1p ap gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; slew into the second stage
xp1p ap gp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; trip near vdd/2
xr1p ap gp vss rppd w=0.5u l=58u       ; 30 k, high-pass well below 3 GHz
xn1n an gn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1n an gn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr1n an gn vss rppd w=0.5u l=58u

* SECOND STAGE WITH CROSS-COUPLED KEEPERS
xn2p bp ap vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same ratio as the first stage
xp2p bp ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2n bn an vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2n bn an vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnkp bn bp vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; weak, pulls the phases apart
xpkp bn bp vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xnkn bp bn vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xpkn bp bn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u

* OUTPUT DRIVERS
* The driver on the p side only balances the load of the second stage.
xn3n out bn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; 30 fF of clock, light load on stage two
xp3n out bn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn3p outb bp vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp3p outb bp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends cml2cmos
