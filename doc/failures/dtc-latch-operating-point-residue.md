# DTC start latch halfway at the operating point, still felt after the first period

Seen: on tt mismatch sample 1 of the extraction, the gain deck gave 1251.64 ps of full scale at gain code 88 and 1251.54 ps at 89, a step of -0.01 %, and the `--inl` run at code 88 failed its additivity check at nine codes (code 0 +0.88 LSB, code 255 +0.97 LSB, worst INL 1.56 LSB). On ss sample 3 the gain deck gave 1226.36 ps at code 101 and 1225.77 ps at 102, a full scale falling with the code. With the latch reset at the operating point the same codes give 1246.33 ps at code 88 (a step of +0.42 % to 89), checks of at most 0.49 LSB and a worst INL of 1.06 LSB on tt sample 1.

Cause: the default solver ended the operating point on the latch's middle solution (q 0.86 V, qb 0.82 V, the clear at 0.16 V), which the unused first period was meant to clear (doc/failures/dtc-latch-operating-point.md). It did so in the first gain code of three of the seven gain runs of those two samples and in the INL run of tt sample 1. The first edge then came 240 to 260 ps early, and the chain had not recovered by the periods that are measured: on tt sample 1 the code 0 delay of the second period was 6.7 ps late and the code 255 delay of the third 12.0 ps late, and in the INL run the error fell from 6.7 ps to about 1 ps over ten periods. After a reset latch the first two periods agree within 1.4 ps.

Fix: the three DTC decks take the operating point with `.nodeset v(xdtc.q)=0 v(xdtc.qb)={vdd}`, which leads every operating point to the reset state and leaves the circuit as it is. The decks write v(xdtc.q), so a netlist without that node fails the run, and the `--inl` and full-sweep modes fail when q starts above a tenth of vdd. With the nodeset the default solver gives 1246.28 ps at code 88 on tt sample 1 and KLU 1246.33 ps. The first period is kept.
