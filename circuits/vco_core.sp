.subckt vco_core tankp tankn vctrl vb vcs itail vmid hold vdd vss

* CROSS-COUPLED PAIR
xm1 tankp gp vcs vss sg13_lv_nmos w=128u l=0.13u ng=64 as=22.1p ad=22.1p ps=152.1u pd=152.1u  ; wide, for narrow class-C pulses
xm2 tankn gn vcs vss sg13_lv_nmos w=128u l=0.13u ng=64 as=22.1p ad=22.1p ps=152.1u pd=152.1u
xcp tankn gp cap_cmim w=26u l=26u  ; 1 pF, about 80 % of the swing reaches the gate
xcn tankp gn cap_cmim w=26u l=26u
xrp vb gp vss rppd w=0.5u l=38u  ; 20 kOhm, negligible tank load
xrn vb gn vss rppd w=0.5u l=38u

* TAIL SOURCE AND FILTER
xmd itail itail vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u  ; 100 uA reference diode
xrf itail vtg vss rppd w=0.5u l=288u  ; 150 kOhm
xcf1 vtg vss cap_cmim w=57.4u l=57.4u  ; four 5 pF units, corner near 50 kHz, below the 1 MHz offset
xcf2 vtg vss cap_cmim w=57.4u l=57.4u
xcf3 vtg vss cap_cmim w=57.4u l=57.4u
xcf4 vtg vss cap_cmim w=57.4u l=57.4u
xpt itail hold vtg vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; shorts xrf while hold is high
xmt vcs vtg vss vss sg13_lv_nmos w=192u l=0.5u ng=96 as=33p ad=33p ps=226.98u pd=226.98u  ; 24 x diode, 2.4 mA
xct vcs vss cap_cmim w=36u l=36u  ; 2 pF tail capacitor

* VARACTOR BIAS
* The balance point of the tuning curve moves with the swing, which is smallest when hot and slow and largest
* when cold and fast. The silicided top resistor (+3100 ppm/K against 170 ppm/K for rppd) lowers vgv when hot
* and raises it when cold, and the replica keeps part of the threshold tracking.
xrb vdd vgv vss rsil w=0.5u l=321u  ; 4.5 kOhm, about 20 uA
xmr vgv vgv vgr vss sg13_lv_nmos w=64u l=0.25u ng=16 as=11.05p ad=11.05p ps=76.05u pd=76.05u  ; threshold replica, weak inversion
xrr vgr vmid vss rppd w=0.5u l=15u  ; 7.8 kOhm, vgv 0.52 V above vmid at tt

* VARACTOR BIAS FILTER
* The divider's own noise (xrb, xmr, xrr) reaches every varactor gate, so it is filtered near 80 kHz.
* The filter is precharged while hold is high, so the band search starts on a settled gate bias.
xrfg vgv vgf vss rppd w=0.5u l=384u  ; 200 kOhm
xcfg1 vgf vss cap_cmim w=57.4u l=57.4u  ; two 5 pF units
xcfg2 vgf vss cap_cmim w=57.4u l=57.4u
xhin holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic
xhip holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic
xpg vgf holdb vgv vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; shorts xrfg while hold is high

* VARACTORS
* Gate and channel are coupled to opposite tank sides, so each device sees the whole differential swing.
* The wide swing spreads the C-V over the tuning range and keeps Kvco flat without offset sections.
xcg1 tankp vg1 cap_cmim w=14u l=14u  ; 0.3 pF coupling
xcs1 tankn vs1 cap_cmim w=14u l=14u
xrg1 vgf vg1 vss rppd w=0.5u l=9.5u  ; 5 kOhm feed, its noise is a quarter of 20 kOhm's
xrs1 vctrl vs1 vss rppd w=0.5u l=9.5u  ; 5 kOhm channel feed, keeps the varactor lag near 1.6 ns
xv1 vs1 vg1 vs1 vss sg13_lv_nmos w=11.58u l=0.25u ng=6 rfmode=1 as=2.3p ad=2.3p ps=17.9u pd=17.9u  ; sized for the reach above vmid at ff on the drawn core

xcg2 tankn vg2 cap_cmim w=14u l=14u
xcs2 tankp vs2 cap_cmim w=14u l=14u
xrg2 vgf vg2 vss rppd w=0.5u l=9.5u
xrs2 vctrl vs2 vss rppd w=0.5u l=9.5u
xv2 vs2 vg2 vs2 vss sg13_lv_nmos w=11.58u l=0.25u ng=6 rfmode=1 as=2.3p ad=2.3p ps=17.9u pd=17.9u

xcg3 tankp vg3 cap_cmim w=14u l=14u
xcs3 tankn vs3 cap_cmim w=14u l=14u
xrg3 vgf vg3 vss rppd w=0.5u l=9.5u
xrs3 vctrl vs3 vss rppd w=0.5u l=9.5u
xv3 vs3 vg3 vs3 vss sg13_lv_nmos w=11.58u l=0.25u ng=6 rfmode=1 as=2.3p ad=2.3p ps=17.9u pd=17.9u

xcg4 tankn vg4 cap_cmim w=14u l=14u
xcs4 tankp vs4 cap_cmim w=14u l=14u
xrg4 vgf vg4 vss rppd w=0.5u l=9.5u
xrs4 vctrl vs4 vss rppd w=0.5u l=9.5u
xv4 vs4 vg4 vs4 vss sg13_lv_nmos w=11.58u l=0.25u ng=6 rfmode=1 as=2.3p ad=2.3p ps=17.9u pd=17.9u

* FIXED TANK CAPACITANCE
xcfp tankp vss cap_cmim w=20.7u l=20.7u  ; centres the range of the drawn core between its two limits
xcfn tankn vss cap_cmim w=20.7u l=20.7u
.ends vco_core
