* Behavioural stand-in for the bias (development only)
.subckt bias en ib_cml ib_amp iref_cp iref_tail vref vmid vdd vss
rmid1 vdd vmid 10k
rmid2 vmid vss 10k
rref1 vdd vref 30k
rref2 vref vss 9k
rcml vdd ib_cml 8k
icml ib_cml vss 50u
iamp vdd ib_amp 20u
icp vdd iref_cp 20u
itail vdd iref_tail 100u
.ends bias
