.subckt dynbias_amp vcs vref vb ibias vdd vss

* BIAS
xmb ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 20 uA diode
xmm pb ibias vss vss sg13_lv_nmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; 2 uA
xmpb pb pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LEVEL SHIFT
* Both inputs sit near 0.3 V, too low for an NMOS pair, so PMOS followers lift them by one gate-source drop.
xmlr sr pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfr vss vref sr sr sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 0.47 V shift at 2 uA
xmlc sc pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfc vss vcs sc sc sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* TRANSCONDUCTOR
* Split tails with the degeneration resistor between the sources carry no DC through it, so the input
* range is wide and the loop stays linear over the whole start-up excursion of vb, with gm near 5 uS.
xmt1 s1 ibias vss vss sg13_lv_nmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; 2 uA
xmt2 s2 ibias vss vss sg13_lv_nmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xrd s1 s2 vss rppd w=0.5u l=711u  ; 370 kOhm
xm1 d1 sr s1 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 vb sc s2 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3 d1 d1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 vb d1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LOOP CAPACITOR
xcb vb vss cap_cmim w=42u l=42u  ; 2.7 pF, with the pair's gate capacitors about 150 kHz
.ends dynbias_amp
