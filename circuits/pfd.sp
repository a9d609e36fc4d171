.subckt pfd ref fb rst clr up upb dn dnb wide vdd vss

* PHASE FLIP-FLOPS
xtie one vdd vss sg13g2_tiehi
xffup qup qupb ref one resetb vdd vss sg13g2_dfrbp_1
xffdn qdn qdnb fb one resetb vdd vss sg13g2_dfrbp_1

* RESET PATH
* No delay cell. The kit flip-flop's own reset to output already holds both outputs high for 380 to
* 570 ps, several times what the pump switches need, so the detector has no dead zone without one.
xboth both qupb qdnb vdd vss sg13g2_nor2_1
xreset resetb both rst vdd vss sg13g2_nor2_2

* OUTPUT DRIVERS
* Both outputs of a pair start from Q_N. The true one passes a transmission gate and an inverter, the
* complement two inverters, so the edges of the pair cross within a few picoseconds.
xupinvn upa qupb vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u ; match kit inv_1
xupinvp upa qupb vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u ; match kit inv_1
xuptgn qupb vdd upc vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tuned to inverter delay
xuptgp qupb vss upc vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; tuned to inverter delay
xupbn upb upa vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pump switch gate
xupbp upb upa vdd vdd sg13_lv_pmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u ; pump switch gate
xupn up upc vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pump switch gate
xupp up upc vdd vdd sg13_lv_pmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u ; pump switch gate

xdninvn dna qdnb vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u ; match kit inv_1
xdninvp dna qdnb vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u ; match kit inv_1
xdntgn qdnb vdd dnc vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tuned to inverter delay
xdntgp qdnb vss dnc vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; tuned to inverter delay
xdnbn dnb dna vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pump switch gate
xdnbp dnb dna vdd vdd sg13_lv_pmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u ; pump switch gate
xdnn dn dnc vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pump switch gate
xdnp dn dnc vdd vdd sg13_lv_pmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u ; pump switch gate

* PHASE WINDOW
* Up is sampled at a delayed reference edge and dn at an equally delayed feedback edge. A single
* sample at the reference edge would never flag a leading feedback, because the reference edge
* resets dn before the sample is taken. The delay lines are built from the same kit gates as the
* reset path and flag phase errors above about 340 ps at typical, while lock pulses stay near 480 ps.
xrefdly1 refd1 ref vdd vss sg13g2_dlygate4sd3_1
xrefdly2 refd2 refd1 vdd vss sg13g2_dlygate4sd3_1
xrefdly3 refd3 refd2 vdd vss sg13g2_dlygate4sd3_1
xrefdly4 refd refd3 vdd vss sg13g2_dlygate4sd1_1
xfbdly1 fbd1 fb vdd vss sg13g2_dlygate4sd3_1
xfbdly2 fbd2 fbd1 vdd vss sg13g2_dlygate4sd3_1
xfbdly3 fbd3 fbd2 vdd vss sg13g2_dlygate4sd3_1
xfbdly4 fbd fbd3 vdd vss sg13g2_dlygate4sd1_1
xclrb clrb clr vdd vss sg13g2_inv_1

* Each flag feeds itself back through the OR, so it holds until clr.
xholdup sampleup qup wideup vdd vss sg13g2_or2_1
xholddn sampledn qdn widedn vdd vss sg13g2_or2_1
xwideup wideup wideupb refd sampleup clrb vdd vss sg13g2_dfrbp_1
xwidedn widedn widednb fbd sampledn clrb vdd vss sg13g2_dfrbp_1
xwide wide wideup widedn vdd vss sg13g2_or2_1
xwirewide wide vss cap_cmim w=4.5u l=4.5u ; 30 fF, about 300 um of line to the logic

.ends pfd
