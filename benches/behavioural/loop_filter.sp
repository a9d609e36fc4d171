* Behavioural stand-in for the loop filter (development only)
.subckt loop_filter vctrl hold vmid vss
r1 vctrl zero 18k
c1 zero vss 13p
c2 vctrl vss 0.52p
shold vctrl vmid hold vss switch_hold
.model switch_hold sw vt=0.6 vh=0.05 ron=200 roff=1e12
.ends loop_filter
