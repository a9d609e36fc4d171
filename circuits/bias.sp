.subckt bias en ib_cml ib_amp iref_cp iref_tail vref vmid vdd vss

* ENABLE
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xenbp enb en vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; logic
xoffp gp en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only
xoffn gn enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only

* CONSTANT-GM CORE
* 20 uA a branch. The four-unit NMOS and its source resistor set gm.
xcorep1 gn gp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror, long for ro
xcorep2 gp gp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror, long for ro
xcoren1 gn gn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit
xcoren2a gp gn coresource vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit
xcoren2b gp gn coresource vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit
xcoren2c gp gn coresource vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit
xcoren2d gp gn coresource vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit
xcorer coresource vss vss rppd w=2u l=45.9u ; sets 20 uA

* START-UP
* A weak pull-up raises the kick node while the core is off. The kick device then pulls the PMOS gate
* line down and feeds the NMOS diode until gn rises and releases it.
xstartp kick enb vdd vdd sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 1 uA
xstartn kick gn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; overrides pull-up
xstartoff kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; quiet when off
xkick gp kick gn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; start current

* CURRENT OUTPUTS
xampout ib_amp gp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA
xcmlout1 ib_cml gp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA
xcmlout2 ib_cml gp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA
xcmlout3 ib_cml gp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA
xcmlout4 ib_cml gp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA
xcmlout5 ib_cml gp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA
xcmldiode ib_cml ib_cml vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; CML tail reference

* DIVIDER
* Four equal 2.5 kohm segments give vmid = vdd/2 and vref = vdd/4 with 2.5 kohm behind vmid.
xdivon divtop enb vdd vdd sg13_lv_pmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; 0.2 % of the string
xdiv1 divtop div1 vss rppd w=2u l=19u ; 2.5 kohm
xdiv2 div1 vmid vss rppd w=2u l=19u ; 2.5 kohm
xdiv3 vmid vref vss rppd w=2u l=19u ; 2.5 kohm
xdiv4 vref vss vss rppd w=2u l=19u ; 2.5 kohm
xvmidcap vmid vss cap_cmim w=36.5u l=36.5u ; 2 pF
xvrefcap vref vss cap_cmim w=25.8u l=25.8u ; 1 pF

* The oscillator core's varactor bias returns about 20 uA into vmid, so the V/R amplifier and the vmid
* buffer take vdd/2 from a divider of their own, which carries no DC load.
xvrdiv1 divtop vrmid vss rppd w=2u l=77u ; 10 kohm
xvrdiv2 vrmid vss vss rppd w=2u l=77u ; 10 kohm
xvrmidcap vrmid vss cap_cmim w=25.8u l=25.8u ; 1 pF

* VMID BUFFER
* The sink draws more than the oscillator core returns into vmid, so the PMOS source conducts at every corner
* and the amplifier holds vmid at vrmid. The Miller capacitor keeps the loop stable both with the 2 pF at vmid
* alone and with the loop filter's C1 on the hold switch, and the source presets C1 well inside the bias phase.
xbuftail buftail gn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA
xbufin1 bufload vmid buftail vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; large for offset
xbufin2 bufgate vrmid buftail vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; large for offset
xbufload1 bufload bufload vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror load
xbufload2 bufgate bufload vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror load
xbufoff bufgate en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only
xbufcomp bufgate vmid cap_cmim w=25.8u l=25.8u ; Miller, 1 pF
xbufpass vmid bufgate vdd vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 16 to 30 uA, wide for the preset current of C1
xbufsink1 vmid gn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 uA, a unit of the core
xbufsink2 vmid gn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 40 uA in all, above the core's 26 uA at ff

* V/R BRANCH
* The amplifier forces vdd/2 across sixteen R1 segments, so the pump and tail currents scale as vdd/(2 R1).
xvrtail vrtail gn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA
xvrin1 vrload vrx vrtail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; input pair
xvrin2 vrgate vrmid vrtail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; input pair
xvrload1 vrload vrload vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror load
xvrload2 vrgate vrload vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror load
xvroff vrgate en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only
xvrcomp vrgate vrx cap_cmim w=25.8u l=25.8u ; Miller, 1 pF
xvrpass vrx vrgate vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA
xvr1 vrx vr1 vss rppd w=2u l=14.25u ; R1 segment
xvr2 vr1 vr2 vss rppd w=2u l=14.25u ; R1 segment
xvr3 vr2 vr3 vss rppd w=2u l=14.25u ; R1 segment
xvr4 vr3 vr4 vss rppd w=2u l=14.25u ; R1 segment
xvr5 vr4 vr5 vss rppd w=2u l=14.25u ; R1 segment
xvr6 vr5 vr6 vss rppd w=2u l=14.25u ; R1 segment
xvr7 vr6 vr7 vss rppd w=2u l=14.25u ; R1 segment
xvr8 vr7 vr8 vss rppd w=2u l=14.25u ; R1 segment
xvr9 vr8 vr9 vss rppd w=2u l=14.25u ; R1 segment
xvr10 vr9 vr10 vss rppd w=2u l=14.25u ; R1 segment
xvr11 vr10 vr11 vss rppd w=2u l=14.25u ; R1 segment
xvr12 vr11 vr12 vss rppd w=2u l=14.25u ; R1 segment
xvr13 vr12 vr13 vss rppd w=2u l=14.25u ; R1 segment
xvr14 vr13 vr14 vss rppd w=2u l=14.25u ; R1 segment
xvr15 vr14 vr15 vss rppd w=2u l=14.25u ; R1 segment
xvr16 vr15 vss vss rppd w=2u l=14.25u ; R1 segment

xcpout iref_cp vrgate vdd vdd sg13_lv_pmos w=8.05u l=2u as=2.737p ad=2.737p ps=16.78u pd=16.78u ; 20 uA, trimmed for its drain voltage

* TAIL REFERENCE
* The tail follows the V/R current. A reference from the constant-gm core held the swing near 0.31 V at
* every corner, but the smaller swing at ff bent the tuning curve below vmid (Kvco 111 MHz/V at the low
* end of the lock range), which the loop bandwidth cannot take.
xtailout1 iref_tail vrgate vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA
xtailout2 iref_tail vrgate vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA
xtailout3 iref_tail vrgate vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA
xtailout4 iref_tail vrgate vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA
xtailout5 iref_tail vrgate vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA

* WIRE LOADS
* About 300 um of line from the bias block to each consumer, estimated at 0.1 fF/um.
xwirecml ib_cml vss cap_cmim w=4.5u l=4.5u ; 30 fF
xwireamp ib_amp vss cap_cmim w=4.5u l=4.5u ; 30 fF
xwirecp iref_cp vss cap_cmim w=4.5u l=4.5u ; 30 fF
xwiretail iref_tail vss cap_cmim w=4.5u l=4.5u ; 30 fF
xwireref vref vss cap_cmim w=4.5u l=4.5u ; 30 fF

.ends bias
