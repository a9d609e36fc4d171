.subckt buffer_cml inp inn outp outn ibias vdd vss

* GATE BIAS
xrtop vdd vg vss rppd w=0.5u l=6.7u     ; 3.5 k over 20 k, gates at 0.85*vdd
xrbot vg vss vss rppd w=0.5u l=39u
xcg vg vss cap_cmim w=6u l=6u           ; 55 fF, quiet gate bias

* TAIL BIAS
* The tail gates sit behind an RC, so the tail nodes' ripple at twice the clock stays off the shared ibias line.
xrf ibias tb vss rppd w=0.5u l=19u      ; 10 k
xcf tb vss cap_cmim w=8.1u l=8.1u       ; 100 fF, corner near 160 MHz

* INPUT COUPLING
xcp inp gp cap_cmim w=5.1u l=5.1u       ; 40 fF, 0.7 of the tank swing reaches the gate
xcn inn gn cap_cmim w=5.1u l=5.1u
xrbp vg gp vss rppd w=0.5u l=39u        ; 20 k, high-pass near 160 MHz
xrbn vg gn vss rppd w=0.5u l=39u

* FIRST STAGE
xt1 s1 tb vss vss sg13_lv_nmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u     ; 12x mirror, 1.2 mA
xn1p d1n gp s1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u         ; input capacitance below 20 fF behind the coupling cap
xn1n d1p gn s1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xr1p vdd d1p vss rppd w=2u l=2.9u       ; 390 ohm, stays linear at 6 GHz
xr1n vdd d1n vss rppd w=2u l=2.9u

* INTERSTAGE COUPLING
* The first stage is kept linear and AC-coupled, so its offset never reaches the output crossing.
* The output-stage gates take their bias from the offset loop (fp, fn) instead of vg.
xc2p d1p g2p cap_cmim w=10u l=10u       ; 150 fF, three times the second-stage gate
xc2n d1n g2n cap_cmim w=10u l=10u
xrb2p fp g2p vss rppd w=0.5u l=39u      ; 20 k, high-pass near 40 MHz
xrb2n fn g2n vss rppd w=0.5u l=39u

* OUTPUT STAGE
xt2 s2 tb vss vss sg13_lv_nmos w=112u l=0.5u ng=14 as=23.68p ad=21.28p ps=133.9u pd=117.3u  ; 28x mirror, 2.8 mA
xn2p outn g2p s2 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u     ; wide for gain into the sampler
xn2n outp g2n s2 vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xr2p vdd outp vss rppd w=4u l=3u        ; 200 ohm, pole at 4 GHz on 200 fF of sampler
xr2n vdd outn vss rppd w=4u l=3u

* OFFSET LOOP
* At the least tank swing at ss the output stage stays linear (about 100 mV differential), so its own offset
* would move the crossing by about 0.3 % a millivolt. A slow two-stage amplifier senses the mean output
* difference and steers the output-stage gate bias against it. Its loop gain is 12 at ss, 21 at tt and
* 28 at ff, with the dominant pole near 0.3 MHz, and the long input pair sets the residual offset.
xrsp outp sp vss rppd w=0.5u l=380u     ; 200 k, light load on the output
xrsn outn sn vss rppd w=0.5u l=380u
xcs sp sn cap_cmim w=30u l=30u          ; 1.4 pF across, dominant pole near 0.3 MHz
xta sa tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; half mirror, 50 uA
xmap yan sp sa vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u          ; 80 um2 and long, small offset
xman yap sn sa vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xrap vdd yap vss rppd w=1u l=61u        ; 16 k, 0.4 V drop for gain
xran vdd yan vss rppd w=1u l=61u
xtb sb tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; half mirror, 50 uA
xmbp fn yan sb vss sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u          ; long, matched second stage
xmbn fp yap sb vss sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xrbbp vdd fp vss rppd w=1u l=28u        ; 7.2 k, output-stage gates near vdd-0.18 V
xrbbn vdd fn vss rppd w=1u l=28u

.ends buffer_cml
