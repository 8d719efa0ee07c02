# Phase-frequency detector, sense flip-flop and reference buffer

The pfd cell holds the tri-state phase-frequency detector that drives the pump and, beside it, the sense flip-flop that gives the sign of each phase error to the logic. Both take their inputs from the same pins, ref from refbuf and fb from the DTC. The sense flip-flop samples fb with ref through an 8-bit trim delay, so the offset loop can move its decision point onto the point where the pump's net charge is zero. The refbuf cell squares the crystal oscillator's output into ref.

## Phase-frequency detector

Each of the two flip-flops is a two-stage dynamic circuit with its data input tied high. Node a is precharged through a pMOS stack while the buffered input is low, and reset or hold pulls it low. The output node qb is pulled down through two series nMOS devices (input next to qb, a at the foot) when the input rises with a high, and is pulled up by a pMOS as soon as a falls. A flip-flop that has been reset while its input is still high stays reset until the input has fallen and risen again. Both dynamic nodes hold their state for at most half a reference period.

The reset is the AND of both outputs, taken as a NOR of the two qb nodes and delayed by four inverters. The NOR's pull-up is split into two half-width stacks with the inputs in opposite order, so that up and dn see the same reset delay whichever arrives last. The minimum pulse on up and dn (both high at zero phase error) is what keeps the pump free of a dead zone, and its design window is 150 to 300 ps. The second inverter of the delay (M33/M34, 0.42/0.84 um) is half the width of the other three, which puts the shortest pulse at 153 ps with ff devices and high R and C and the longest at 293 ps at ss.

Hold is a third input of each precharge stack and a second pull-down on each a node. While hold is high both flip-flops stay reset, so up and dn are low and up_b and dn_b are high whatever ref and fb do. After hold falls, each flip-flop responds to the next rising edge of its input.

The pump steers current with both phases of each signal, so each output leaves the flip-flop through one buffer and then splits into an inverting branch and a pass gate of about the same delay. A weak cross-coupled pair between the branches pulls the two crossings together, and a final inverter on each branch drives the pump.

## Sense flip-flop and trim

The sense path has its own input buffers on ref and fb, so the reset activity of the phase detector does not reach its delay lines. Each side has the same delay line: an inverter drives a bank node loaded by 255 unit varactors (nfet_01v8, 0.42 by 0.15 um), and two inverters restore the slow edge. Each unit has its own small inverter on the varactor's source and drain. A set unit holds them at vss, so the channel forms while the bank node falls and the unit adds its full gate capacitance. A clear unit holds them at vdd and adds little. Trim bit k sets 2^k units, so every code step adds the same unit and the line is monotonic by construction. A higher code gives a later sampling edge.

The fb line is fixed at code 148. The 20 units above the mid code cancel the setup offset of the latch at tt, so at code 128 the flip-flop decides where the up and dn pulses are equal.

The latch is a StrongARM stage clocked by the delayed ref, with the delayed fb and its complement on the input pair. Two inverters isolate its output nodes from a NOR set-reset slave latch, whose state would otherwise load the latch nodes differently after each decision. sign is high when fb rose before the sampling edge (fb early) and holds until the next decision.

## Reference buffer

refbuf is a six-transistor Schmitt trigger followed by three inverters of rising size. The hysteresis guards against a double edge from a slow or noisy input, and the last inverter (2/4 um) gives ref edges of about 30 ps into the pfd input.

## Ports

| pfd port | Direction | Function |
|---|---|---|
| ref | in | reference from refbuf, rising edge active |
| fb | in | DTC output, rising edge active |
| hold | in | high keeps up and dn low |
| trim0 .. trim7 | in | sense trim code, 128 is the mid code, higher is later sampling |
| up, up_b | out | pump source switch and its complement |
| dn, dn_b | out | pump sink switch and its complement |
| sign | out | high when fb rose before the delayed ref edge |
| vdd, vss | supply | |

| refbuf port | Direction | Function |
|---|---|---|
| ref_in | in | CMOS square wave from the crystal oscillator |
| ref | out | buffered reference |
| vdd, vss | supply | |

## Results

The figures below come from the schematic without mismatch, one run of benches/pfd.py at each corner by `signoff sim CONFIG pfd --corner C --samples 0 -j 1`, where CONFIG includes signoff/venfracsynth.toml and adds the bench as a command bench on refbuf and pfd (the sign-off configuration holds no row that reads it). Offsets are fb minus ref at the pfd pins, so a positive offset is a late fb. The crossings of corner and passives are in Crossings, section Reference buffer and phase detector.

| Figure | tt | ss | ff |
|---|---|---|---|
| Minimum up or dn pulse, over offsets (ps) | 205.6 to 209.5 | 284.2 to 293.3 | 154.4 to 155.6 |
| Reset delay, later flip-flop to the reset node (ps) | 158.4 | 207.9 | 124.6 |
| Gain of up minus dn width against offset | 1.0027 | 1.0037 | 1.0021 |
| Worst departure from a straight line, -500 to 500 ps (ps) | 0.87 | 1.12 | 0.70 |
| Offset where up and dn are equal (ps) | -1.55 | -1.17 | -2.55 |
| Skew of up_b against up at the pulse's start and end, dn_b against dn within 0.02 ps (ps) | -0.30, 4.57 | -0.31, 6.10 | -1.16, 3.10 |
| up or dn pulses while hold is high | 0 | 0 | 0 |
| Trim range about code 128, smaller side (ps) | 136.2 | 177.9 | 101.4 |
| Trim step, largest of 0-1, 127-128, 128-129 and 254-255 (ps) | 1.09 | 1.50 | 0.81 |
| Decision point at code 128 less the equal-pulse offset (ps) | 0.82 | 5.62 | -0.18 |
| Latch decision time, 5 ps or more from the point (ps) | 47.2 | 76.6 | 32.5 |
| Slowest latch decision seen (ps) | 208 | 471 | 96 |
| Offset band with more than twice the decision time (ps) | 2.24 | 3.04 | 0.80 |
| Sense clock to sign, median (ps) | 228 | 313 | 171 |
| ref pin to sign, median (ps) | 851 | 1231 | 649 |
| ref rise and fall, 10 to 90% (ps) | 31.3, 24.2 | 41.3, 33.7 | 24.9, 19.1 |
| refbuf power at 50 MHz (uW) | 11.4 | 10.5 | 12.5 |
| pfd power at 50 MHz (uW) | 160.7 | 148.0 | 181.0 |

The residual sense offset at tt is below one trim step. At ss the decision point moves 5.6 ps later, which the offset loop takes out along with the pump's own offset. The latch never decided wrongly in the runs: every decision of the search lay on the correct side of the point found. Within 1 to 3 ps of the point it takes more than twice its usual time, and the slowest decision seen took 471 ps at ss, well inside the reference period. The regeneration time constant, from the decision time against the logarithm of the offset, is about 24 ps at tt, 43 ps at ss and 15 ps at ff.

Over the corners and the four crossings the minimum pulse runs from 153.1 ps (ff devices with high R and C) to 293.4 ps (ss devices at 125 °C with low R and C), a ratio of 1.92 against the 2.0 that the window allows. Delays built from gates alone spread by about 1.8 to 1.9 over these corners, and the kit's resistors and MIM capacitors move with the gates at the sign-off corners (up about 15 to 20% at ss, down as much at ff), so an RC delay would not narrow the spread. The reset delay was lengthened only until the fast end cleared 150 ps, which leaves about 3 ps at the fast end and 7 ps at the slow end. Before the change the same bench gave 147.0 ps with ff devices and high R and C, and its pulse run gave at most 285.7 ps at ss (failure note "PFD: minimum pulse under 150 ps with ff devices and high R and C"). The pulse into the pump itself, under mismatch, is given in the pump notes.

## Testbench

benches/pfd.py runs benches/pfd.sp several times at one corner. ref comes from a 50 ohm source through a kit inverter (sky130_fd_sc_hd__inv_2) with 20 fF of MIM capacitance, which gives refbuf an input edge of about 190 ps, and refbuf then drives the pfd. fb comes from a 50 ohm source through sky130_fd_sc_hd__inv_4 in place of the DTC's output stage. hold and the trim bits come from kit inverters as logic outputs would. Each of up, up_b, dn and dn_b is loaded by a copy of the pump's input gates on that signal and a 1 by 1 um MIM capacitor for the wire, and sign drives the D input of a sky130_fd_sc_hd__dfxtp_1.

The runs are:

1. One cycle at zero source offset, which sets the skew between the source and pin offsets.
2. Seven offsets from -500 to 500 ps, three cycles with hold high and two after its release. This gives the pulse widths, the equal-pulse offset, the skews, the reset delay, the power and the edges.
3. Nine trim codes with fb 1 ns late, which give the sense clock delay and the steps.
4. Four search runs for the decision point. The first brackets code 128 within 80 ps of the equal-pulse offset, the next two narrow codes 0, 128 and 255 together, and the last places seven points within the remaining 1.3 ps at code 128. Every run checks that the decisions fall from 1 to 0 as the offset grows.

Every run starts from its operating point with hold high, and hold falls 2.5 ns before the first cycle, so both flip-flops start reset as they do in the loop. With hold low at the operating point, the ss devices at -40 °C left both dynamic output nodes half way between the rails and the first cycle was lost (failure note "PFD bench: first cycle lost at the slow and cold crossing"). The solver uses reltol = 1e-5, because the last search run places decisions 0.16 ps apart and at reltol = 1e-4 the edge timing error reordered one of them at ff with high R and C (failure note "PFD bench: search decisions out of order at reltol 1e-4").

The measurements are in venfracsynth/pfd.py with known-answer tests in tests/test_pfd.py, which also hold the bench's start with hold high. The bench took 168 s of CPU at tt, 166 s at ss and 180 s at ff on one thread. At ff with high R and C the run at reltol = 1e-4 had taken 85 s up to its last search run, where it stopped, and the whole run at reltol = 1e-5 took 176 s.

Not covered: mismatch samples, an extracted layout and the Schmitt thresholds of refbuf. The equal-pulse offset depends on the fb edge, which here comes from a kit inverter and not from the DTC. The trim steps are measured at the major carries and the ends only.
