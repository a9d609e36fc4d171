.subckt div2_cml inp inn outp outn ibias vdd vss

* CLOCK BIAS
* The clock pairs sit on vss with no tail, because four stacked devices do not fit in 1.14 V.
* Their gates are biased by a short-channel replica fed from the ibias line, which sets the current at the clock crossing.
xnm pm ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; half mirror, 50 uA
xpm1 pm pm vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; long, for matching
xpm2 vclk pm vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnr vclk vclk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1/6 of a clock device
xcclk vclk vss cap_cmim w=6u l=6u      ; 55 fF, quiet clock bias

* CLOCK COUPLING
xcp inp ckp cap_cmim w=5.1u l=5.1u     ; 40 fF, 0.6 of the tank swing reaches the gate
xcn inn ckn cap_cmim w=5.1u l=5.1u
xrbp vclk ckp vss rppd w=0.5u l=38u    ; 20 k, high-pass near 160 MHz
xrbn vclk ckn vss rppd w=0.5u l=38u

* MASTER LATCH, transparent while ckp is high
xckm1 sm ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u      ; 300 uA each at the crossing
xckm2 hm ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xsm1 mp outn sm vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       ; wider than the clock pair for gain at 1.14 V
xsm2 mn outp sm vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xhm1 mp mn hm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u        ; loop gain above 1
xhm2 mn mp hm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrm1 vdd mp vss rppd w=2u l=5.1u       ; 690 ohm, 0.45 V differential amplitude
xrm2 vdd mn vss rppd w=2u l=5.1u

* SLAVE LATCH, transparent while ckn is high
xcks1 ss ckn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xcks2 hs ckp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xss1 outp mp ss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xss2 outn mn ss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xhs1 outp outn hs vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xhs2 outn outp hs vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrs1 vdd outp vss rppd w=2u l=5.1u
xrs2 vdd outn vss rppd w=2u l=5.1u

* WIRE LOAD
xwp outp vss cap_cmim w=1.14u l=1.14u  ; 2 fF, 30 um route to the converter
xwn outn vss cap_cmim w=1.14u l=1.14u

.ends div2_cml
