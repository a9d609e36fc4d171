.subckt charge_pump up upb dn dnb vctrl icp0 icp1 icp2 iref en vdd vss

* CONTROL INVERTERS
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xenbp enb en vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; logic
xicp0bn icp0b icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xicp0bp icp0b icp0 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; logic
xicp1bn icp1b icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xicp1bp icp1b icp1 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; logic
xicp2bn icp2b icp2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xicp2bp icp2b icp2 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; logic

* REFERENCE
* The input diode runs in strong inversion near 0.6 V, which keeps the drain of the source in the bias
* block close to that of its own reference.
xdiode iref iref vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 uA at 0.6 V
xenpass iref en vbias vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only
xenoff vbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gate line only

* The cascode holds the mirror's drain at the diode voltage, because the NMOS output resistance would
* otherwise move the pump current by 5 % between the slow and fast corners. Its gate sits one wide
* device above a quarter-size copy of the diode. At the slow corner the cascode runs in triode, which
* still leaves the two drains within a few tens of millivolts.
xmirror mirror vbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of diode
xcascode vbp vcascode mirror vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion
xcasfeed vcascode vbp vdd vdd sg13_lv_pmos w=7.06u l=1u as=2.4p ad=2.4p ps=14.8u pd=14.8u ; 5 uA
xcasdiode vcascode vcascode casbottom vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode / 4
xcasbottom casbottom casbottom vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode / 4
xpdiode vbp vbp vdd vdd sg13_lv_pmos w=25.2u l=1u ng=2 as=8.568p ad=4.788p ps=51.76u pd=25.96u ; unit / 4.4, near the unit's finger width
xpoff vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds up sources off
xnoff vbn enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds down sources off

* The cascode loop also rests with no current, vbp at vdd and vcascode near vss, and it stayed there after en
* rose at tt and ff. While vbp sits near vdd the start-up follower lifts vcascode, which turns the cascode on.
* The follower can only raise vcascode, and so only raise the loop current, so it cannot hold the loop off.
* Once the loop runs, vbp sits 0.12 V (ff) to 0.48 V (ss, cold) below vcascode, and the follower passes at most
* 20 pA (ff, hot, low supply) against the feed's 4 to 5.7 uA, so vcascode and the pump current do not move.
xstartup startsupply vbp vcascode vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; follower, cut off once vbp falls
xstarten startsupply enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; no start-up current while en is low

* CODE GATE LINES
xp0passn vbp icp0 vbp0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only
xp0passp vbp icp0b vbp0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only
xp0off vbp0 icp0 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; gate line only
xp1passn vbp icp1 vbp1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only
xp1passp vbp icp1b vbp1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only
xp1off vbp1 icp1 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; gate line only
xp2passn vbp icp2 vbp2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only
xp2passp vbp icp2b vbp2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only
xp2off vbp2 icp2 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; gate line only

xn0pass vbn icp0 vbn0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only
xn0off vbn0 icp0b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gate line only
xn1pass vbn icp1 vbn1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only
xn1off vbn1 icp1b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gate line only
xn2pass vbn icp2 vbn2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only
xn2off vbn2 icp2b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gate line only

* UP SOURCES
* One unit is 88 uA. Four units are always on and the code adds 1, 2 and 4 units. The up sources set
* the current because their output resistance is far higher than that of the down sources.
xpbase1 source vbp vdd vdd sg13_lv_pmos w=110.88u l=1u ng=8 as=25.23p ad=21.07p ps=142.24u pd=113.92u ; unit, 0.21 V headroom at 88 uA
xpbase2 source vbp vdd vdd sg13_lv_pmos w=110.88u l=1u ng=8 as=25.23p ad=21.07p ps=142.24u pd=113.92u ; unit
xpbase3 source vbp vdd vdd sg13_lv_pmos w=110.88u l=1u ng=8 as=25.23p ad=21.07p ps=142.24u pd=113.92u ; unit
xpbase4 source vbp vdd vdd sg13_lv_pmos w=110.88u l=1u ng=8 as=25.23p ad=21.07p ps=142.24u pd=113.92u ; unit
xpbit0 source vbp0 vdd vdd sg13_lv_pmos w=110.88u l=1u ng=8 as=25.23p ad=21.07p ps=142.24u pd=113.92u ; unit
xpbit1a source vbp1 vdd vdd sg13_lv_pmos w=110.88u l=1u ng=8 as=25.23p ad=21.07p ps=142.24u pd=113.92u ; unit
xpbit1b source vbp1 vdd vdd sg13_lv_pmos w=110.88u l=1u ng=8 as=25.23p ad=21.07p ps=142.24u pd=113.92u ; unit
xpbit2a source vbp2 vdd vdd sg13_lv_pmos w=110.88u l=1u ng=8 as=25.23p ad=21.07p ps=142.24u pd=113.92u ; unit
xpbit2b source vbp2 vdd vdd sg13_lv_pmos w=110.88u l=1u ng=8 as=25.23p ad=21.07p ps=142.24u pd=113.92u ; unit
xpbit2c source vbp2 vdd vdd sg13_lv_pmos w=110.88u l=1u ng=8 as=25.23p ad=21.07p ps=142.24u pd=113.92u ; unit
xpbit2d source vbp2 vdd vdd sg13_lv_pmos w=110.88u l=1u ng=8 as=25.23p ad=21.07p ps=142.24u pd=113.92u ; unit

* DOWN SOURCES
xnbase1 sink vbn vss vss sg13_lv_nmos w=34.64u l=0.5u ng=4 as=9.18p ad=6.582p ps=54.08u pd=36.16u ; unit, 0.1 V saturation
xnbase2 sink vbn vss vss sg13_lv_nmos w=34.64u l=0.5u ng=4 as=9.18p ad=6.582p ps=54.08u pd=36.16u ; unit
xnbase3 sink vbn vss vss sg13_lv_nmos w=34.64u l=0.5u ng=4 as=9.18p ad=6.582p ps=54.08u pd=36.16u ; unit
xnbase4 sink vbn vss vss sg13_lv_nmos w=34.64u l=0.5u ng=4 as=9.18p ad=6.582p ps=54.08u pd=36.16u ; unit
xnbit0 sink vbn0 vss vss sg13_lv_nmos w=34.64u l=0.5u ng=4 as=9.18p ad=6.582p ps=54.08u pd=36.16u ; unit
xnbit1a sink vbn1 vss vss sg13_lv_nmos w=34.64u l=0.5u ng=4 as=9.18p ad=6.582p ps=54.08u pd=36.16u ; unit
xnbit1b sink vbn1 vss vss sg13_lv_nmos w=34.64u l=0.5u ng=4 as=9.18p ad=6.582p ps=54.08u pd=36.16u ; unit
xnbit2a sink vbn2 vss vss sg13_lv_nmos w=34.64u l=0.5u ng=4 as=9.18p ad=6.582p ps=54.08u pd=36.16u ; unit
xnbit2b sink vbn2 vss vss sg13_lv_nmos w=34.64u l=0.5u ng=4 as=9.18p ad=6.582p ps=54.08u pd=36.16u ; unit
xnbit2c sink vbn2 vss vss sg13_lv_nmos w=34.64u l=0.5u ng=4 as=9.18p ad=6.582p ps=54.08u pd=36.16u ; unit
xnbit2d sink vbn2 vss vss sg13_lv_nmos w=34.64u l=0.5u ng=4 as=9.18p ad=6.582p ps=54.08u pd=36.16u ; unit

* SWITCH DRIVERS
* Each switch gate comes from a NAND or NOR with en, so that every switch is open while the pump is
* disabled, whatever the detector does. The up pair swaps its inputs through the NAND and the down pair
* through the NOR, and the two paths of a pair match, so their edges still cross together.
* The up and down switches close together and open together, within 5 ps at every corner with the
* detector driving them at zero phase error. Each detector output sees about 9 um of gate, so the
* detector's own edges stay matched, and the en device of the NAND stack, which loads no detector
* output, trims the closing edge.
xgupmp gupmain up vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; opening edge
xgupme gupmain en vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; NAND
xgupmn1 gupmain up gupmainx vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; series pair
xgupmn2 gupmainx en vss vss sg13_lv_nmos w=11u l=0.13u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u ; closing edge
xgupdp gupdump upb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as main
xgupde gupdump en vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as main
xgupdn1 gupdump upb gupdumpx vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; same as main
xgupdn2 gupdumpx en vss vss sg13_lv_nmos w=11u l=0.13u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u ; same as main

* The down switch steers near the top of its gate swing and passes about 12 ps less of its current than
* the up switch at vmid, which left the loop locked 16 to 30 ps early. Its opening edge is made late by a
* narrow pull-down, so that the two pairs pass equal charge at zero phase error near vmid.
xgdnmp1 gdnmainx dnb vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u ; series pair, closing edge
xgdnmp2 gdnmain enb gdnmainx vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u ; series pair
xgdnmn gdnmain dnb vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; opening edge, late for the static offset
xgdnme gdnmain enb vss vss sg13_lv_nmos w=1.08u l=0.13u as=0.3672p ad=0.3672p ps=2.84u pd=2.84u ; NOR
xgdndp1 gdndumpx dn vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u ; same as main
xgdndp2 gdndump enb gdndumpx vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u ; same as main
xgdndn gdndump dn vss vss sg13_lv_nmos w=1.08u l=0.13u as=0.3672p ad=0.3672p ps=2.84u pd=2.84u ; main's edge before its trim
xgdnde gdndump enb vss vss sg13_lv_nmos w=1.08u l=0.13u as=0.3672p ad=0.3672p ps=2.84u pd=2.84u ; same as main

* STEERING SWITCHES
xswup vctrl gupmain source vdd sg13_lv_pmos w=44u l=0.13u ng=8 as=10.01p ad=8.36p ps=58.64u pd=47.04u ; 8 replica fingers
xswupdump dump gupdump source vdd sg13_lv_pmos w=44u l=0.13u ng=8 as=10.01p ad=8.36p ps=58.64u pd=47.04u ; same as up switch
xswdn vctrl gdnmain sink vss sg13_lv_nmos w=17.6u l=0.13u ng=8 as=4.004p ad=3.344p ps=25.64u pd=20.64u ; 8 replica fingers
xswdndump dump gdndump sink vss sg13_lv_nmos w=17.6u l=0.13u ng=8 as=4.004p ad=3.344p ps=25.64u pd=20.64u ; same as down switch

* DUMMY SWITCHES
* Half-size devices with drain and source tied, each gated opposite to the switch beside it, take back
* the gate charge that a switch puts on vctrl or dump as it turns. Without them the wide up switch
* pulls vctrl down by about 35 mV at every closing edge, even with the edges aligned.
xdmupv vctrl gupdump vctrl vdd sg13_lv_pmos w=22u l=0.13u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u ; half of up switch
xdmdnv vctrl gdndump vctrl vss sg13_lv_nmos w=8.8u l=0.13u ng=4 as=2.332p ad=1.672p ps=15.32u pd=10.32u ; half of down switch
xdmupd dump gupmain dump vdd sg13_lv_pmos w=22u l=0.13u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u ; half of up switch
xdmdnd dump gdnmain dump vss sg13_lv_nmos w=8.8u l=0.13u ng=4 as=2.332p ad=1.672p ps=15.32u pd=10.32u ; half of down switch

* REPLICA BRANCH
* One unit with one finger of each switch, closed. The replica amplifier moves vbn until this branch's
* midpoint sits at vctrl, so the down sources sink exactly the up current there.
xrpsrc repsource vbp vdd vdd sg13_lv_pmos w=110.88u l=1u ng=8 as=25.23p ad=21.07p ps=142.24u pd=113.92u ; unit
xrpsw rep vss repsource vdd sg13_lv_pmos w=5.5u l=0.13u as=1.87p ad=1.87p ps=11.68u pd=11.68u ; one switch finger
xrnsw rep vdd repsink vss sg13_lv_nmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u ; one switch finger
xrnsrc repsink vbn vss vss sg13_lv_nmos w=34.64u l=0.5u ng=4 as=9.18p ad=6.582p ps=54.08u pd=36.16u ; unit
xcomp vbn rep cap_cmim w=18u l=18u ; Miller, 0.5 pF

* REPLICA AMPLIFIER
* Complementary inputs cover vctrl 0.3 to 0.9 V at 1.14 V. Each half folds both of its branch currents
* to the output through mirrors, because vbn must reach 0.3 V while the inputs sit at 0.9 V.
xratail ratn vbias vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 5 uA
xran1 ran1 rep ratn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion
xran2 ran2 vctrl ratn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion
xrad1 ran1 ran1 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xrad2 ran2 ran2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xrao1 vbn ran1 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xrao2 rafold ran2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xrafd rafold rafold vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror
xrafo vbn rafold vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror

xratailp ratp vbp vdd vdd sg13_lv_pmos w=6.92u l=1u as=2.353p ad=2.353p ps=14.52u pd=14.52u ; 5 uA
xrap1 rap1 rep ratp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion
xrap2 rap2 vctrl ratp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion
xrapd1 rap1 rap1 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror
xrapd2 rap2 rap2 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror
xrapo1 vbn rap1 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror
xrapo2 rpfold rap2 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror
xrpfd rpfold rpfold vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xrpfo vbn rpfold vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror

* DUMP BUFFER
* Unity-gain follower of vctrl, so the idle sources see the same drain voltage as the active ones.
xdbtail dbtn vbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 10 uA
xdbn1 dbn vctrl dbtn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion
xdbn2 dump dump dbtn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion
xdbml1 dbn dbn vdd vdd sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; headroom at 0.9 V
xdbml2 dump dbn vdd vdd sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; headroom at 0.9 V
xdbtailp dbtp vbp vdd vdd sg13_lv_pmos w=13.84u l=1u ng=2 as=4.706p ad=2.63p ps=29.04u pd=14.6u ; 10 uA
xdbp1 dbp vctrl dbtp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion
xdbp2 dump dump dbtp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion
xdbmn1 dbp dbp vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror load
xdbmn2 dump dbp vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror load
xdumpcap dump vss cap_cmim w=25.8u l=25.8u ; 1 pF, holds dump through the switching steps

.ends charge_pump
