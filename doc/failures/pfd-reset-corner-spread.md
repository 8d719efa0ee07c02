# PFD: minimum pulse spread too wide for the 150 to 300 ps window

Seen: with a NOR and four inverters in the reset path, the minimum output pulse was 128 ps at ff and 259 ps at ss. The ratio of 2.03 left no reset delay that kept both corners inside 150 to 300 ps.

Cause: two effects that did not scale with the corner. The NOR's series pMOS stack was faster for the input next to its output, so the pulse was 14 ps shorter when up came last than when dn did. The output buffers were 30 to 40 ps slower for the rising edge than for the falling one at every corner, a near-constant that shortened the pulse and widened the ratio. An RC delay of res_xhigh_po and cap_mim_m3_1 was tried and did not help: the resistor reads +15% at ss and -15% at ff and the capacitor moves the same way, so the RC spreads about as much as the gates.

Fix: the NOR's pull-up is split into two half stacks in opposite order, the first output inverter has a stronger pMOS (0.84/2.4) so that both output edges take about the same time, and the evaluate and reset pull-up devices were widened. The minimum pulse is now 155 to 156 ps at ff, 203 to 206 ps at tt and 279 to 287 ps at ss over the offsets of the testbench.
