.subckt vco_core tankp tankn vctrl vb vcs itail vmid hold b1 b2 b3 vdd vss

* CROSS-COUPLED PAIR
xm1 tankp gp vcs vss sg13_lv_nmos w=96u l=0.13u ng=48 as=16.66p ad=16.66p ps=114.1u pd=114.1u  ; a wider pair conducts longer at the same tail, 128 um by 12 deg at ss
xm2 tankn gn vcs vss sg13_lv_nmos w=96u l=0.13u ng=48 as=16.66p ad=16.66p ps=114.1u pd=114.1u
xcp tankn gp cap_cmim w=26u l=26u  ; 1 pF, 1.5 pF narrows conduction by 4 deg but adds 0.05 V across the pair at ff
xcn tankp gn cap_cmim w=26u l=26u
xrp vb gp vss rppd w=0.5u l=38u  ; 20 kOhm, negligible tank load
xrn vb gn vss rppd w=0.5u l=38u

* TAIL SOURCE AND FILTER
* The reference's drain sits one resistor drop below its gate, near the tail's own vcs, so that the
* mirror ratio holds and the tail can run close to its knee at ss.
xrsh itail itaild vss rppd w=0.5u l=3.2u  ; about 0.2 V at 75 uA
xmd itaild itail vss vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.38p ad=2.38p ps=17.55u pd=17.55u  ; reference diode, 1/22 of the tail
xrf itail vtg vss rppd w=0.5u l=288u  ; 150 kOhm
xcf1 vtg vss cap_cmim w=57.4u l=57.4u  ; four 5 pF units, corner near 50 kHz, below the 1 MHz offset
xcf2 vtg vss cap_cmim w=57.4u l=57.4u
xcf3 vtg vss cap_cmim w=57.4u l=57.4u
xcf4 vtg vss cap_cmim w=57.4u l=57.4u
xpt itail hold vtg vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; shorts xrf while hold is high
xmt vcs vtg vss vss sg13_lv_nmos w=264u l=0.5u ng=132 as=45.22p ad=45.22p ps=315u pd=315u  ; 22 x diode at code 0, 17 mV off its knee at ss where 176 um sat on it

* BAND COMPENSATION
* The coil's Rp grows as the square of frequency, so without compensation code 0 would swing widest.
* The tail grows with the band code in steps of 6.1 % of code 0's current. Bit 3 carries 3.5 steps, not
* 4, because with 72 um the drawn core swung widest on band 15 at ff, 36 mV over the device limit.
xmt1 vcs vtg ts1 vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.06p ad=3.06p ps=21.9u pd=21.9u  ; b1
xmt2 vcs vtg ts2 vss sg13_lv_nmos w=32u l=0.5u ng=16 as=5.78p ad=5.78p ps=40.8u pd=40.8u  ; b2
xmt3 vcs vtg ts3 vss sg13_lv_nmos w=56u l=0.5u ng=28 as=9.86p ad=9.86p ps=68.9u pd=68.9u  ; b3
xst1 ts1 b1 vss vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.04p ad=2.04p ps=15.67u pd=15.67u  ; under 20 mV of source drop
xst2 ts2 b2 vss vss sg13_lv_nmos w=20u l=0.13u ng=10 as=3.74p ad=3.74p ps=27.43u pd=27.43u
xst3 ts3 b3 vss vss sg13_lv_nmos w=40u l=0.13u ng=20 as=7.14p ad=7.14p ps=51u pd=51u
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
xcg1 tankp vg1 cap_cmim w=9.9u l=9.9u  ; about 150 fF, five times the varactor, so the varactor sees most of the swing
xcs1 tankn vs1 cap_cmim w=9.9u l=9.9u
xrg1 vgf vg1 vss rppd w=0.5u l=9.5u  ; 5 kOhm feed, its noise is a quarter of 20 kOhm's
xrs1 vctrl vs1 vss rppd w=0.5u l=9.5u  ; 5 kOhm channel feed, keeps the varactor lag near 1.6 ns
xv1 vs1 vg1 vs1 vss sg13_lv_nmos w=10.45u l=0.25u ng=5 rfmode=1 as=2.13p ad=2.13p ps=16.2u pd=16.2u  ; the reach after calibration needs the width, and a wider one widens the conduction

xcg2 tankn vg2 cap_cmim w=9.9u l=9.9u
xcs2 tankp vs2 cap_cmim w=9.9u l=9.9u
xrg2 vgf vg2 vss rppd w=0.5u l=9.5u
xrs2 vctrl vs2 vss rppd w=0.5u l=9.5u
xv2 vs2 vg2 vs2 vss sg13_lv_nmos w=10.45u l=0.25u ng=5 rfmode=1 as=2.13p ad=2.13p ps=16.2u pd=16.2u

xcg3 tankp vg3 cap_cmim w=9.9u l=9.9u
xcs3 tankn vs3 cap_cmim w=9.9u l=9.9u
xrg3 vgf vg3 vss rppd w=0.5u l=9.5u
xrs3 vctrl vs3 vss rppd w=0.5u l=9.5u
xv3 vs3 vg3 vs3 vss sg13_lv_nmos w=10.45u l=0.25u ng=5 rfmode=1 as=2.13p ad=2.13p ps=16.2u pd=16.2u

xcg4 tankn vg4 cap_cmim w=9.9u l=9.9u
xcs4 tankp vs4 cap_cmim w=9.9u l=9.9u
xrg4 vgf vg4 vss rppd w=0.5u l=9.5u
xrs4 vctrl vs4 vss rppd w=0.5u l=9.5u
xv4 vs4 vg4 vs4 vss sg13_lv_nmos w=10.45u l=0.25u ng=5 rfmode=1 as=2.13p ad=2.13p ps=16.2u pd=16.2u

* FIXED TANK CAPACITANCE
xcfp tankp vss cap_cmim w=9.9u l=9.9u  ; puts band 7 near 6.0 GHz on the drawn core
xcfn tankn vss cap_cmim w=9.9u l=9.9u
.ends vco_core
