* program and swallow counters of the pulse-swallow divider
.subckt counters in p0 p1 p2 p3 s mc div vdd vss

* p3 is not needed: P = 8 loads 000 into the 3-bit down-counter, which then runs through all 8 states
xclock in ck vdd vss counter_clock
xbit0 ck p0 q1b q2b q0 q0b vdd vss counter_bit0
xbit1 ck p1 q0 q0b q2b q1 q1b vdd vss counter_bit1
xbit2 ck p2 q0 q0b q1 q1b q2b vdd vss counter_bit2
xend in s q0 q1b q2b mc div vdd vss counter_end

* estimated wire loads
cin in vss 2f
cck ck vss 3f
cq0 q0 vss 2f
cq0b q0b vss 2f
cq1 q1 vss 1.5f
cq1b q1b vss 2f
cq2b q2b vss 2f
.ends
