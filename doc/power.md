# Power

The power bench (benches/power.py and benches/power.sp) runs the whole transistor deck in lock on the 800 MHz channel, integrates the supply current of each block over whole reference cycles and prints their sum as `total_mw`. The row `power` holds that figure to the specification's 22 mW at the typical corner, with the monitor off.

## Bench

The deck holds every block of spice/venfracsynth.spice as transistors, with the same surroundings as the loop bench: the reference enters through 50 ohm and a sky130_fd_sc_hd__inv_4, clk_out drives one sky130_fd_sc_hd__clkbuf_16 input and 100 fF, hold comes through two kit inverters, sign loads a sky130_fd_sc_hd__inv_1, and the register outputs come from kit tie cells. These bench cells run from a supply of their own, which is not counted.

The top level's single vdd pin is split per block at run time. `metered_top` rewrites the subcircuit of spice/venfracsynth.spice into `venfracsynth_metered`, in which each of the ten instances has its own supply pin, and the deck feeds each pin through a 0 V source that serves as its meter. The rewrite fails when the top holds an instance outside the ten blocks or a device on vdd outside them, so every microampere that the top draws passes a meter. A block's figure is the current of its own supply pin. A bias current that one block sources into another is therefore counted at the block that draws it from vdd.

The channel is N = 16 (Nint = 15, frac = 65536). At F = 1 the accumulator carries on every fb edge and its residue stays at zero, so p = 8, s = 0 and DTC code 0 are static and come from tie cells. No d_cosim runs in the deck. The band and vctrl are those that `osc.preset` finds for 800 MHz at the corner, the DTC gain code is the one that `dtc.gain_preset` finds for 1.25 ns, the Icp code is 2 and the trim code 128.

## Start in lock

1. The operating point is taken without device bypass, in a one-step run with the beta multiplier guessed on and vctrl, the filter's C1 node and the pump's dump node held at the chosen vctrl. The run fails when gmin stepping does not converge, hold is not at vdd or the bias is off.
2. A held pass of 30 ns starts with every node pinned to that point by `.ic`, with hold high. The ring starts from its balanced point within 2 ns. The output frequency is read from 12 ns to the end of the pass.
3. While the output lies more than 0.05 % from 800 MHz, vctrl moves by the frequency error over the gain that `osc.preset` measured, and steps 1 and 2 are repeated, three passes at most. A start that does not reach 0.05 % fails the run.
4. The locked run repeats the last held pass with the reference placed so that a ref edge at the phase detector falls on the first fb edge after 20 ns, and releases hold 5 ns before that edge.
5. After two reference cycles, the power window covers five whole reference periods between rising edges of ref at the phase detector.

The run fails when a period of the window differs from 20 ns by more than 1 %, when an fb edge in the window has a phase error over 100 ps or does not follow exactly 16 clk_out cycles, or when the meters and the supply differ by more than 0.1 %. The step is 25 ps with trap integration, as in the loop's whole deck.

Taking the operating point with the ring and dividers left free, and bypass on, made gmin stepping end on a point that was no solution. The first step then kicked vctrl by 11 mV, and the start took minutes of CPU. Pinning every node, and taking a fresh operating point at each corrected vctrl, removed both.

## Results

The figures come from one run of `signoff sim signoff/venfracsynth.toml power --corner tt` (out folder build/signoff/power_tt) with the extraction of the DTC as it is now drawn (head cell, shielded `vbp`, 40 x 2/0.3 um starving sources) and every other block's schematic (xschem netlists with junction areas and the top's estimated wire loads). The second held pass ran at 800.10 MHz (vctrl 0.7777 V, band 13, gain code 106). Over the window the largest phase error was 22.5 ps, every division cycle counted 16 and the output averaged 800.10 MHz.

| Block | Power (mW) | Budget (mW) |
|---|---|---|
| ring | 1.850 | |
| combiner (with the output load) | 0.626 | |
| ring and combiner | 2.476 | 2.5 |
| prescaler | 0.069 | |
| counters | 0.073 | |
| divider | 0.142 | 0.2 |
| DTC, extracted (code 0, gain code 106) | 0.732 | 0.8 |
| pump | 0.290 | |
| PFD and sense flip-flop | 0.089 | |
| bias | 0.077 | |
| refbuf | 0.007 | |
| filter (preset off) | 0.000 | |
| pump, PFD, buffer and bias | 0.462 | 0.5 |
| monitor | absent | off |
| logic, from the flow (slow, fast kit corners) | 3.270, 4.750 | 1 |
| total | 3.812 | 22 (limit) |

Every group lies within its share of the budget. For comparison, the oscillator bench gave 2.44 mW for the ring and combiner near 800 MHz at tt (doc/ring.md) and the divider bench 0.136 mW (doc/divider.md). The bench took 161 s of CPU by its own count, of which 63 s went to the presets and 98 s to the two operating points, the two held passes of 30 ns and the locked run of 173 ns, and signoff sim took 182 s of CPU and 3.0 minutes of wall time on a machine running 4 to 6 simulations on its 8 cores. On the earlier drawing's extraction (out folder build/signoff/ext_power_tt, gain code 101) the same bench gave 3.729 mW in all with 0.645 mW in the DTC, and its second held pass ran at 799.89 MHz with a largest phase error of 2.5 ps in the window. The same bench on the DTC's schematic, before its clear devices were widened and its mirror raised to 1:71, gave 3.694 mW with 0.613 mW in the DTC, and on the ring before its redraw 3.752 mW.

From the second held pass on, the operating point starts from every node of the pass before, because at tt the DTC's lengthened reset left dynamic gmin stepping failing from the bias guesses alone on the second pass.

## Not included

- The logic's power comes from the OpenROAD flow's report (OpenSTA's report_power at 50 MHz on both clocks, with its default input activity, on the routed layout), 3.270 mW at the slow kit corner and 4.750 mW at the fast one in the flow bench's run (doc/flow.md). The power bench's total holds no logic, and the row is judged on that total. With the logic added the sum is about 8.6 mW at the fast corner's figure, within the 22 mW limit, but over the architecture's 1 mW share for the logic: 37 % of it is flip-flops and 27 % the clock tree.
- The monitor is not built and is absent from the deck. The bias's imon output drives no load.
- The bench cells are outside the figure: the reference inverter, the output clock buffer's own supply, the tie cells, and the hold and sign inverters.
- The DTC sits at code 0, which the 800 MHz channel holds. On a fractional channel the code sweeps and the DTC's power changes with it.
- The row is set at tt only, and the bench has not been run at ss or ff.
