* behavioural loop filter, for loop bring-up only
.subckt filter vctrl preset vdd vss
r1 vctrl zero 14k
c1 zero vss 35p
c2 vctrl vss 1.75p
.ends filter
