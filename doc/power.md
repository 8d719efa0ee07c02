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

The figures come from the power bench in the whole sign-off run of `.ci/run` on a clean clone of commit bcc3bd9, with the extraction of the DTC (head cell, shielded `vbp`, 40 x 2/0.3 um starving sources) and every other block's schematic (xschem netlists with junction areas and the top's estimated wire loads), the monitor with en low among them. The held passes started at 799.65 MHz (vctrl 0.8446 V, band 12, gain code 106). Over the window the largest phase error was 32.9 ps, every division cycle counted 16 and the output averaged 799.81 MHz.

| Block | Power (mW) | Budget (mW) |
|---|---|---|
| ring | 3.547 | |
| combiner (with the output load) | 0.646 | |
| ring and combiner | 4.194 | 2.5 |
| prescaler | 0.069 | |
| counters | 0.073 | |
| divider | 0.141 | 0.2 |
| DTC, extracted (code 0, gain code 106) | 0.731 | 0.8 |
| pump | 0.295 | |
| PFD and sense flip-flop | 0.088 | |
| bias | 0.128 | |
| refbuf | 0.007 | |
| filter (preset off) | 0.000 | |
| pump, PFD, buffer and bias | 0.518 | 0.5 |
| monitor, en low | 0.202 | off |
| logic, from the flow (slow, fast kit corners) | 4.130, 6.020 | 1 |
| total, without the logic | 5.786 | 22 (limit) |

The total meets the row with 16 mW to spare, and with the logic's 6.02 mW at the fast kit corner added it would be 11.8 mW. Three groups exceed their shares of the design budget. The ring and combiner take 4.19 mW against 2.5, because the ring's bias chain was made four times wider and its switches lvt for range and jitter at the crossings (doc/ring.md). The pump's group takes 0.52 mW against 0.5, from the pump's resistor-referred reference (doc/pump.md, Bias). The logic's figure is the flow's estimate with its default activity (doc/flow.md). The bench took 276 s of CPU by its own count, 86 s of it for the presets.

## Not included

- The logic's power comes from the OpenROAD flow's report (OpenSTA's report_power at 50 MHz on both clocks, with its default input activity, on the routed layout), 4.130 mW at the slow kit corner and 6.020 mW at the fast one in the flow bench's run of the same sign-off run (doc/flow.md). The power bench's total holds no logic, and the row is judged on that total. With the logic added the sum is about 11.8 mW at the fast corner's figure, within the 22 mW limit, but over the architecture's 1 mW share for the logic: 37 % of it is flip-flops and 27 % the clock tree.
- The monitor is in the deck with en low, as the top level holds it, so only its slicer and the gates that follow clk_out draw power.
- The bench cells are outside the figure: the reference inverter, the output clock buffer's own supply, the tie cells, and the hold and sign inverters.
- The DTC sits at code 0, which the 800 MHz channel holds. On a fractional channel the code sweeps and the DTC's power changes with it.
- The row is set at tt only, and the bench has not been run at ss or ff.
