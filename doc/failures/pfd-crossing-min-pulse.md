# PFD: minimum pulse under 150 ps with ff devices and high R and C

Seen: the pfd development bench at ff, 1.89 V, -40 °C with high R and C gave a minimum up or dn pulse of 147.0 to 148.4 ps over its offsets, under the 150 ps floor of the phase detector's 150 to 300 ps design window. The pfd_pump bench at the same crossing measured a reset pulse of 155.1 ps into the pump's own inputs, a static phase error of 8.2 ps at most and 17.1 uA of Icp at code 0.

Cause: the reset path is made of gates alone and was sized at the ff corner on a bench whose loads copied the pump's former input gates (1 um devices), where it gave 155 ps. Since the pump's inputs became one inverter of 4/2 um on each signal, and the bench's loads with them, the bench's pulse run gives 148.3 ps at ff and gave 147.0 ps at ff with high R and C, where the 1 by 1 um MIM capacitor that stands for each output's wire is largest. Without those capacitors the crossing gave 149.95 ps. The gate delays spread by about 1.9 between the slowest and the fastest case, and at ss the pulse run gave at most 285.7 ps, so there was room for about 2 % more delay.

Fix: the second inverter of the reset delay (M33/M34) went from 0.84/1.68 um to 0.42/0.84 um. The bench now gives 153.1 to 154.3 ps at that crossing, 154.4 to 155.6 ps at ff, and at most 293.3 ps at ss and 293.4 ps at ss with low R and C, so the whole window holds at the three corners and the four crossings (Phase-frequency detector, sense flip-flop and reference buffer, section Results, and Crossings). A quarter-width third inverter (M35/M36 at 0.64/1.28 um) was tried first and moved the fast end by -0.2 ps, because it also lightened the second inverter's load.
