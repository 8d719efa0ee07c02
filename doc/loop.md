# Closed-loop bench

benches/loop.py closes the loop at the corner that signoff gives it, with every block from its schematic except the DTC, which is its extraction (doc/dtc.md), at ratio 15.98 (Nint = 15, frac = 64225), and prints `locked`, the settled phase error, the output duty cycle and `model_error_pct`. It first measures its own presets at that corner, with the two measurements side by side: `osc.preset` finds the band and vctrl that give 799 MHz and the oscillator gain there, and `dtc.gain_preset` finds the gain code whose full scale is one oscillator period. The Icp code is 2 (50 uA) and the trim code 128. Static codes reach the blocks through kit tie cells (sky130_fd_sc_hd__conb_1), the reference enters through 50 ohm and a kit inverter, clk_out drives one sky130_fd_sc_hd__clkbuf_16 input and 100 fF, and the logic runs through d_cosim with its outputs through kit inverters.

## Runs

The whole transistor deck (benches/loop.sp, about 950 devices) needs about 1 s of CPU for each nanosecond of a run at tt, so settling from 1 ns of phase error takes 45 to 50 minutes. The bench therefore uses the two runs that the specification allows. They do not depend on each other and run side by side, one ngspice process each.

| Run | Deck | What is transistors | Start | Length | Figures |
|---|---|---|---|---|---|
| settling | benches/loop_settle.sp | refbuf, pfd, pump, filter, bias, dtc, and the ring's V-to-I as the load on vctrl | preset vctrl, 1 ns of phase error (fb late) | 100 reference cycles | `settle_*` |
| step | benches/loop.sp | every block, with the fb-domain logic in d_cosim | in lock at 15.98, vctrl corrected from a held pass | 5 cycles at 15.98, then 50 at 15.82 | `step_*`, `model_error_pct` |

`locked` is 1 only when the settling run locked and every check of the step run holds. When the settling run has finished, its process measures the model's parameters at the corner (`params.loop_parameters`: a pump and sense run at code 2, the filter's AC run and the DTC's base delay), which the comparison with the model needs.

## Settling run

The oscillator is a phase integrator whose rate is the frequency that `osc.preset` measured, plus the measured gain times the departure of vctrl from its preset. The dividers are a cycle count kept by the logic beside the accumulator (spice/behavioural/divider_count.sv): div rises where the integrated phase reaches the count, and the count then moves on by 2P + S from the accumulator's p and s at that edge, as the counters do. A constant delay from the oscillator to div is left out, because inside the loop it only moves the oscillator's phase. The gain and trim codes are tied at their presets.

`settle_locked` is 1 when, over the last 32 reference edges, each has exactly one fb edge within half a period, every phase error lies within 100 ps, and the mean error of the last 16 edges differs from that of the first 16 by less than 25 ps (`measure.lock_state`).

The run was 150 reference cycles long and is now 100. In a 150-cycle run at tt, `measure.lock_state` over the 32 cycles that end at cycle 60, 65, 70 and 75 found no lock, and from cycle 80 on it found lock at every 5-cycle step to cycle 150. In the 100-cycle runs of the results below, on the extracted DTC without device bypass, it holds for the cycles up to every end from 70 on at tt, 61 at ff and 42 at ss (70, 68 and 42 on the DTC's earlier drawing, 83, 80 and 41 on the schematic with bypass). At tt the 150-cycle run took 999 s of CPU (an earlier ring, a lighter machine load), and the 100-cycle run of the results took 360 s.

## Step run

### Start in lock

The step run starts from held first passes of 50 ns, in which the phase detector is held and nothing corrects. The output frequency over the last 40 ns of a pass is compared with 799 MHz, vctrl is corrected by the oscillator gain that `osc.preset` measured, and the pass is repeated, up to four passes, until the frequency lies within 0.05 % (a drift of 10 ps a reference cycle). A run that cannot get there fails. Under device bypass the whole deck's ring ran 0.09 to 0.20 % faster than the oscillator bench at the same vctrl. Without it, on the extracted DTC, the first pass ran 0.11 % slow at tt and within 0.02 % at ss and ff, so one or two passes are the rule.

The real run then places a reference edge on the first fb edge after 25 ns of the last pass, with zero phase error, and releases hold and the logic's preset load 5 ns before it. Up to the release both runs are the same circuit from the same starting point. The chosen error is not met exactly: moving the reference source moves ngspice's time points, and the ring's edges then drift apart by up to 25 ps within 40 ns (the first error was +1.2 ps at tt).

frac changes from 64225 to 53740 halfway between compared fb edges 4 and 5, so fb edge 5 adds the new value. The division cycle that ends at div edge 7 takes its modulus from that carry (doc/logic.md), so the output frequency steps from the division cycle after fb edge 7. The run stops 5 ns after the 55th compared edge.

### Logic

The fb-domain logic is rtl/fb_domain.sv as built, inside the d_cosim wrapper rtl/fb_domain_cosim.sv: the accumulator, the high-pass, the sign-LMS and the offset loop. The LMS and the offset loop are enabled, and the gain and trim presets are loaded until hold is released. fb, the buffered reference (for the sign capture on its falling edge) and the sense flip-flop's sign enter through adc_bridges. p, s, code, gain and trim leave through dac_bridges and kit inverters, as static codes would from registers. Three features of the wrapper and the deck are workarounds:

- d_cosim passes at most 32 bits to a Verilog port through ivlng, so the 45 inputs come as two vectors (doc/failures/loop-cosim-port-width.md).
- The logic clears its gain while reset is held, and the DTC's gain DAC then needs about 400 ns to recover. The wrapper therefore resets the logic and clocks it three times within 8 ps of reset_n's first rise, which the deck raises at 1 ps, so the presets are on the DTC from about 10 ps on. That start-up adds one accumulator update before the first fb edge (doc/failures/loop-logic-reset-gain.md).
- d_cosim's own delay is 1 ps, because it shows every output as 0 until the delay has passed. XSPICE buffers add 1 ns, standing for the logic's clock-to-output delay, on p, s and code. gain and trim go on after 1 ps. They change at most once a reference cycle, and the DTC and sense flip-flop use them at the next edge.

### Checks

| Check | Rule |
|---|---|
| start | the held pass within 0.05 % of 799 MHz |
| count | every division cycle, from the first div edge to the last, counts exactly the clk_out cycles that the accumulator's carries give, with frac changing where the run changes it and the wrapper's start-up update included |
| slips | as many compared fb edges as reference edges |
| correction | at every comparison whose error exceeds 60 ps (beyond the pump's worst static error), vctrl, averaged over one oscillator period 0.5 ns clear of both edges, steps up when fb is late and down when it is early (`measure.control_steps`, `measure.correction_agrees`) |
| sense sign | at every comparison whose error exceeds 10 ps, the sense flip-flop's sign read at the next falling reference edge, where the logic captures it, is 1 when fb was early and 0 when late (`measure.sign_agreement`); the untrimmed decision point lies within 5.3 ps of the pump's zero at every corner (doc/pfd.md) |
| settled | the mean output frequency over the last 8 division cycles lies within 10 % of the step from the new channel's 791.0 MHz (`measure.step_settled`) |

The settled band is 10 % because the filter's zero leaves a tail of about 25 reference cycles a time constant. At tt on the extracted DTC the output undershoots by 19.2 % of the step (the lowest 5-cycle mean, cycles 27 to 31), and over the last 8 cycles it is still 8.1 % of the step below the new channel. The model's output is 7.5 % below there.

### Output frequency and the model

The output frequency of each division cycle is the number of clk_out cycles between the clk_out edges that last precede two consecutive div edges, over their interval (`measure.cycle_frequencies`), so the divider's own delay drops out. Cycle k is the division cycle that starts at the div edge of compared fb edge k. The bench writes these from cycle 5 on to step_frequency.csv in its run folder, beside the model's figure for the same cycle.

The model's figures come from `model.step_run` with the parameters measured at the corner. It starts from reset with the same number of accumulator updates before the first compared edge (the start-up update and the fb edges before it), the same first phase error, the LMS and the offset loop enabled, and a vctrl at which its oscillator runs at the frequency of the last held pass. The model's oscillator is the straight line through the preset point with the measured gain, so starting it at the transistor run's vctrl would start it 0.09 to 0.20 % off lock. `model_error_pct` is the largest difference between the two per-cycle frequencies over the cycles from 5 on, as a percentage of the step, 50 MHz times (53740 - 64225) / 65536 = -7.9994 MHz (`measure.model_error_pct`).

## Operating point

Under ngspice's device bypass neither deck had a reliable operating point: gmin stepping failed at some corners, and its last step ended on a point that was not a solution (doc/failures/loop-bias-operating-point.md). Both decks now run without bypass (below), and `require_no_bypass` fails the bench before either deck's operating point is taken unless its options set bypass=0. The bench first takes the settling deck's operating point in a one-step run that writes every node, and checks that dynamic gmin stepping converged, that hold reads vdd and that the bias is on. Its `.nodeset` guesses the beta multiplier's nodes and the output of every DTC delay cell at vdd, the state in which the clear holds the chain. Without the chain's guess the point at ff on the DTC with its head cell failed gmin stepping, and source stepping left the sense flip-flop halfway between its states (doc/failures/loop-ff-chain-operating-point.md). The settling run pins all its nodes to it by `.ic`.

Left to each run, the whole deck's operating point took 110 s of CPU at tt with true gmin stepping. The step run therefore takes it once, from the settling deck's nodes (115 s of wall time at tt, 5 s at ss and 86 s at ff in the runs of the results), and every whole-deck run then pins all its nodes by `.ic`, leaving about 5 s of operating point. The nodes shared with the settling deck (bias, pump, filter, DTC, reference path, PFD, the ring's V-to-I and the static codes) come from a settling-deck operating point taken again at each pass's vctrl, so that the ring's V-to-I starts at its own vctrl. Left to the whole deck's operating point under bypass instead, the V-to-I started away from a solution and the ring's frequency fell by 0.18 % over a 50 ns pass.

## Simulator settings

ngspice lowers trtol to 1 when XSPICE devices are present. Over 40 cycles of the settling deck the DTC delays, fitted against the code, left these residues:

| Maximum step | trtol | DTC residue, rms | CPU for 800 ns |
|---|---|---|---|
| 100 ps | 7 | 18 ps | 187 s |
| 50 ps | 7 | 13 ps | 186 s |
| 100 ps | 2 | 7 ps | 210 s |
| 25 ps | 7 | 3.9 ps | 418 s |
| 100 ps | 1 | 3.4 ps | 360 s |

The settling deck runs at 100 ps and trtol 2. The whole deck keeps 25 ps (50 steps a cycle at 800 MHz) with trtol 7. KLU is on in both, and device bypass is off in both (DR-24). Bypass scattered the DTC's edges by a few picoseconds at any step and made the ring's frequency wander, and with the settling deck's step it shortened the DTC's full scale by up to 5 %, as the section on the settled error shows. On the DTC's earlier drawing at ff it left the step run's last 8 cycles 10.6 % of the step from the new channel, past the settled check, where a run without it gave 6.5 % (doc/failures/dtc-extracted-loop-ff-settled.md). Bypass costs about 30 % of CPU. The tt runs on that drawing's extraction, repeated by hand from their own folders with and without it, side by side under the same machine load, took 314 s against 240 s (settling run) and 564 s against 442 s (step run), with the same time points and Newton iterations within 0.1 %. Earlier pairs on the schematic, under loads that differed, gave 2043 s against 1904 s (a 70-cycle whole-deck run) and 856 s against 865 s (settling run).

The same bench at tt on the earlier drawing's extraction with bypass on in both decks, from a copy of the project outside it, locked with model_error_pct 13.4 against 4.6 without bypass, a settling spread of 59.1 ps over the last 32 cycles against 20.8 ps, and the step run's last 8 cycles 9.1 % of the step from the new channel against 8.0 %.

The whole deck's ring frequency depends on the time step. A held pass at tt from the same operating point and vctrl (0.8515 V) ran at 798.77 MHz with 25 ps and trtol 7, and at 800.73 MHz with 10 ps and trtol 1, 0.25 % faster. At 25 ps its period also varies by about 0.2 % from cycle to cycle, and frequencies measured over different windows of 20 to 45 ns in one held pass differed by up to 0.06 %.

## Settled error against the DTC code

In lock at 15.98 the settled phase error of the whole deck wandered by about 32 ps peak to peak over 50 cycles. An error that follows the residue pattern repeats every 50 reference cycles and is a 1 MHz spur, so its part that follows the applied DTC code was measured, at the bench's time step and at a finer one. These runs were made on the DTC's schematic while both decks still ran with device bypass.

### Wander runs

`make loop-whole LOOP_MODE=wander` runs the whole deck through the loop_whole bench in a mode of its own. Two runs start in lock from the same operating point, as the step run does, one at the bench's 25 ps and trtol 7 and one at 10 ps and trtol 1, side by side. Each corrects its own vctrl in held passes, because the ring runs 0.25 % faster at the finer step. The LMS and the offset loop are disabled, so the gain and trim codes stay at 97 and 128, and the runs go on for 70 compared cycles at 15.98. The code applied to each fb edge is read from the logic's code outputs at the div edge before it. The bench fits the error of the last 51 cycles, one residue pattern with its wrap, as a mean, a linear trend and a multiple of the code (`measure.correlated_part`), and repeats the fit with the LMS's high-pass value and with the codes of the neighbouring edges in place of the code. The DTC's own delay is fb minus div at each edge, fitted against the code in the same way.

The first two columns below come from one such run at tt (`LOOP_MODE=wander signoff sim signoff/venfracsynth.toml loop_whole --corner tt`), with the DTC as it was before its reset path was resized, which changed the fb pulse and not the delays. It took 102 minutes of CPU and 85 minutes of wall time. The third column is the run at 25 ps repeated with the whole deck's device bypass off, with the resized DTC, outside signoff with the header and netlist of the tt run of the results (`wander_run` as the bench calls it, with `bypass=0` in the deck's options). Its presets came from the bench's own characterisation outside signoff (vctrl 0.7720 V, 3.3 mV below the 0.7753 V of the signoff runs).

| Figure, last 51 cycles | 25 ps, trtol 7 | 10 ps, trtol 1 | 25 ps, trtol 7, no bypass |
|---|---|---|---|
| Settled error: mean, peak to peak, rms (ps) | -12.1, 32.3, 6.5 | -3.4, 32.4, 6.8 | -12.5, 20.3, 3.5 |
| Peak to peak over the last 32 cycles (ps) | 26.9 | 19.9 | 12.3 |
| Change from one cycle to the next, rms (ps) | 4.2 | 4.7 | 3.2 |
| Correlation of the error with that of the cycle before | 0.78 | 0.75 | 0.60 |
| Part that follows the code: slope (fs a code), peak to peak (ps) | 5.2, 1.3 | 34.0, 8.5 | 5.2, 1.3 |
| Rest after the fit, rms (ps) | 5.1 | 5.9 | 3.2 |
| Part that follows the high-pass value, peak to peak (ps) | 8.9 | 1.5 | 6.2 |
| Part that follows the code of the edge before, of the edge after (ps) | 2.6, 1.3 | 10.1, 8.5 | 0.7, 1.5 |
| DTC delay against the code (ps a code), departure from the ideal T/256 | 4.864, -0.51 % | 4.921, +0.66 % | 4.929, +0.81 % |
| DTC delay about its line: rms, peak to peak (ps) | 3.1, 15.5 | 3.2, 16.7 | 2.3, 10.2 |
| The same after a fit of each code bit's own weight, rms (ps) | 3.0 | 2.2 | 1.4 |
| Ring frequency over a division cycle about its line against vctrl, rms (%) | 0.008 | 0.018 | 0.002 |
| CPU of the run with its held passes (s) | 1904 | 3879 | 2043 |

The same 51 edges differ between the first two runs by 10.4 ps rms about a mean of -8.7 ps.

### Findings

A finer time step does not reduce the wander. It has the same size at both steps, and it is slow, with each error correlated by 0.75 to 0.78 with the one before.

It does not follow the residue pattern. The part that follows the code is 1.3 ps peak to peak at one step and 8.5 ps at the other, the part that follows the high-pass value moves the other way (8.9 and 1.5 ps), and the codes of the neighbouring edges fit as well as the code itself. None of these holds between the two runs, so none is a property of the circuit, and a code-correlated part larger than about 9 ps peak to peak is ruled out. A longer run settles it. It ran 110 cycles at 25 ps and trtol 7 with the resized DTC, outside signoff with the header and netlist of the tt run of the results (`wander_run` as the bench calls it, 41 minutes of CPU), and was fitted over its last 91 cycles, 1.8 residue patterns. Its error spans 38.4 ps with 7.7 ps rms and each error correlated by 0.79 with the one before. The part that follows the code is 1.9 ps peak to peak, a sine and cosine of the pattern's phase (2π code / 256) take 1.7 ps, and both together 3.0 ps, leaving 5.4 ps rms. Edges 50 cycles apart differ by 13.2 ps rms, no less than unrelated errors of that rms would (10.9 ps), so the wander does not repeat with the pattern. In the model a DTC gain error of 1 % shows as 4.1 ps peak to peak of this fit, so the bound is a gain error of about 2 %, which the LMS removes (doc/model.md).

With bypass the DTC's delay scatters about its line by 3.1 to 3.2 ps rms inside the whole deck at either step, 2.2 to 3.0 ps rms after a fit of each code bit's own weight. The DTC alone scatters as much at the finer run's own settings (10 ps, trtol 1, device bypass and KLU), by 0.9 ps rms at code 0 and 4.1 ps at code 255, and repeats its delays within 0.4 ps at the same step with bypass off (the table below). Device bypass, which both decks used in these runs, therefore places the DTC's edges a few picoseconds apart from one edge to the next, and a finer step does not remove that. The pump corrects linearly through zero (19 to 23 uV of vctrl a picosecond, no dead zone, zero at -13 ps), and the ring's frequency over each division cycle departs from its line against vctrl by 0.008 to 0.018 % rms, 1.6 to 3.6 ps of phase a cycle.

Device bypass is the main source of the wander. With bypass off the settled error's rms halves (3.5 ps, 12.3 ps peak to peak over the last 32 cycles), the ring's frequency follows vctrl within 0.002 % (0.4 ps of phase a cycle), and the DTC's delay departs from its line by 2.3 ps rms, of which a fit of the bits' own weights leaves 1.4 ps, so the rest is the DTC's own nonlinearity. The run took 7 % more CPU than with bypass, within what the machine's load changes from run to run. What remains is within a factor of two of what the model gives for the same run (below).

At tt the settling run's larger spread (54 ps over the last 32 cycles in the results) does follow the pattern, and it is the simulator's. At its 100 ps step with trtol 2 the DTC's delay in that run rises by 4.658 ps a code, 4.7 % less than T/256, so the error jumps by 34 to 55 ps at every wrap of the residue (cycles 50 and 100) and the loop then pulls it back. Its error against the code has a slope of -229 fs a code over its last 50 cycles. At ff the settling run's DTC rises by 4.857 ps a code (-0.65 %) and 10.9 ps peak to peak of its error follows the code. At ss the DTC's delays of the settling run did not line up with the accumulator's codes by the method used here (the edges were counted from the run and the code sequence searched for the best fit), so no figure is given there. The DTC alone shows the same compression with the time step, from runs of the DTC gain deck of `dtc.gain_preset` at gain code 97 and tt with five pairs of codes 0 and 255 (the spread is the standard deviation of one code's five delays):

| Time step, solver settings | DTC full scale (ps) | Departure from T/256 a code | Spread of one code's delay (ps) |
|---|---|---|---|
| 10 ps, trtol 1, reltol 3e-4 (the DTC bench) | 1249.2 | +0.20 % | 0.1 to 0.4 |
| 10 ps, trtol 1, KLU, no bypass | 1254.2 | +0.61 % | 0.1 to 0.4 |
| 10 ps, trtol 1, bypass, KLU (the finer wander run) | 1250.6 | +0.31 % | 0.9 to 4.1 |
| 25 ps, trtol 7, bypass, KLU (the whole deck) | 1242.1 | -0.37 % | 1.1 to 5.2 |
| 100 ps, trtol 2, bypass, KLU (the settling deck) | 1223.0 | -1.9 % | 2.5 to 6.8 |
| 100 ps, trtol 2, KLU, no bypass | 1231.3 | -1.2 % | 1.3 to 1.7 |

The settling run was repeated at tt at a 25 ps step, trtol 2 as before, outside signoff with the same header and netlist (the settling run's own code, `settle_run`, with its step changed). Its DTC rose by 4.780 ps a code (-2.2 %), the jumps at the wraps fell to 24 and 26 ps, and the spread over the last 32 cycles to 34.9 ps, with lock found as before. It took 1061 s of CPU against 865 s at 100 ps. The DTC alone loses only 0.37 % at 25 ps. Repeated instead at 100 ps with device bypass off, the settling run's DTC rose by 4.837 ps a code (-1.1 %), the jumps at the wraps were 22 and 19 ps, the spread 30.6 ps, and the run took 856 s of CPU against 865 s with bypass in the run of the results. Most of the settling deck's shortfall therefore comes from bypass, and the rest from its step. The whole deck shows no such jump at its wrap (4 ps at 25 ps and 1 ps at 10 ps, against 3 to 4 ps from one cycle to the next). The settling run's spread is therefore not a figure of the circuit, and its lock check (errors within 100 ps) holds with that error included.

### The model

The model's DTC takes its full scale and INL from the DTC's own decks (10 ps, trtol 1, reltol 3e-4), which agree with the whole deck at 10 ps within 0.5 %. Run per edge like the wander runs (params_tt.json, gain code 97 and trim 128 held, the last 50 of 400 cycles), the model's settled error spans 7.0 ps peak to peak and 1.9 ps rms, of which 1.6 ps peak to peak follows the code. The transistor runs put 1.3 ps (both runs at 25 ps) and 1.9 ps (the longer run) peak to peak on the code, and 8.5 ps in the 10 ps run, which no other run repeats, so the model's INL and gain steps already cover the part that follows the code, and `code_error` stays zero in its spur runs. The rest of the transistors' wander (3.2 ps rms without bypass, 5 to 6 ps with it) does not repeat with the residue pattern and has no counterpart in the noiseless per-edge model. It is not a spur of the fractional pattern.

## Bring-up

The loop was first closed with every block behavioural (spice/behavioural, used only by tools/loop_bringup.py), then with one block at a time as transistors and the rest behavioural, and then with every block as transistors. These runs start from uic, because ngspice 45 stops on the operating point with the XSPICE oscillator, and run 100 cycles unless stated.

| Transistor block | Locked | Phase error (ps) | Spread (ps) | CPU (s) | What changed |
|---|---|---|---|---|---|
| none, 150 cycles | yes | -2.3 | 18.8 | 622 | reference for the others |
| refbuf | yes | +2.5 | 45.5 | 304 | nothing beyond the bridges' time-step jitter |
| pfd | yes | -3.9 | 33.4 | 975 | the largest CPU cost of any leaf |
| pump | yes | -2.3 | 41.8 | 745 | needed hold for 400 ns after uic for its cascode bias to settle; with 70 ns it slipped once before locking |
| filter | yes | -4.5 | 34.3 | 289 | none |
| bias | yes | -3.8 | 44.1 | 315 | none |
| ring | no | -84 | 97.5 | 708 | the behavioural combiner loads ph and ph_b with nothing, so the ring ran 2.6 % fast, vctrl fell 115 mV and the loop had not settled after 100 cycles |
| combiner | yes | -6.4 | 30.0 | 318 | none |
| prescaler and counters | yes | -4.6 | 44.4 | 846 | none |
| dtc | yes | -1.3 | 34.9 | 1431 | needed 400 ns of hold after uic for its gain DAC's bias node to charge |
| every block, 150 cycles | yes | -19.5 | 44.4 | 2618 | started from a preset measured before the ring gained its bank keepers, so it began 2 % slow and slipped cycles before it locked |

The spreads of the runs with behavioural blocks come mostly from the XSPICE bridges, which place an edge on the analog time step. Two faults of the tools shaped the decks: two d_cosim instances in one ngspice 45 run end in a segmentation fault, so the behavioural divider is made of XSPICE gates, and KLU refuses an `.ic` on the behavioural filter, so the bring-up deck uses the default solver.

## Results

The loop bench's runs at tt, ss and ff in the whole sign-off run of `.ci/run` on a clean clone of commit bcc3bd9. The DTC is its extraction with its fingers merged (head cell, `vbp` shielded with 12 pF of decoupling, 40 x 2/0.3 um starving sources), and every other block is its schematic: the ring with lvt switches, the pump's current referred to the filter's resistor, and the monitor with en low in the whole deck. Both decks ran without device bypass, and the logic was rtl/fb_domain.sv.

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset band, vctrl (V), gain code | 12, 0.846, 106 | 15, 0.732, 116 | 9, 0.888, 109 |
| Oscillator gain at the preset (MHz/V) | 191.9 | 159.6 | 208.8 |
| locked | 1 | 1 | 1 |
| Settling run: error after 10, 25, 50, 100 cycles (ps) | -29, +83, +17, -4 | -37, +107, +49, +9 | 0, +91, +10, -1 |
| Settling run: settled error, spread over the last 32 cycles (ps) | +2.6, 29.2 | +7.8, 35.4 | -2.6, 30.6 |
| Step run: output of the last held pass (MHz), passes | 798.99, 2 | 799.01, 2 | 798.98, 2 |
| Step run: first error, peak error, last error (ps) | +4.5, -1121, -39 | +0.2, -1421, -181 | -1.9, -939, -15 |
| Step run: count errors in division cycles, slips | 0 in 76, 0 | 0 in 76, 0 | 0 in 76, 0 |
| Step run: comparisons judged for the correction, all the right way | 63, yes | 69, yes | 44, yes |
| Step run: comparisons judged for the sense sign, wrong | 68, 0 | 68, 0 | 60, 0 |
| Step run: output over the last 8 cycles (MHz), departure from 791.0 MHz (% of the step) | 790.87, -1.7 | 790.52, -6.0 | 791.00, -0.05 |
| Step run: duty cycle (%) | 49.59 | 50.29 | 48.85 |
| Step run: gain and trim codes at the end | 105, 128 | 116, 128 | 108, 128 |
| model_error_pct, limit 20 | 5.0 | 5.3 | 4.6 |
| CPU: characterise, snapshot, settling, parameters, step run (s) | 132, 5, 777, 74, 2171 | 155, 11, 716, 74, 1985 | 177, 8, 830, 68, 2945 |
| CPU of the bench (min) | 52.7 | 49.1 | 67.2 |

Every check held at every corner, so lock_typical and lock_corners hold on the extracted DTC, and the model agrees within 5.3 % of the step. The step run goes on for 70 cycles after the step: with the pump's current referred to the filter's resistor the bandwidth at ss fell from about 2.2 to 1.7 MHz, and 50 cycles left the output 12.8 % of the step from the new channel there (doc/failures/loop-step-settling-at-ss.md). doc/plots/step.png shows the tt run against the model.

At ff the whole deck's operating point is reached only by true gmin stepping since the ring's change, with hold at vdd (doc/failures/loop-whole-deck-ff-operating-point.md). A separate run of the bench at ff (`signoff sim signoff/venfracsynth.toml loop --corner ff`, out folder build/signoff/loop_ff) beside the sign-off run locked with model_error_pct 4.61 % and the output 0.05 % of the step from the new channel.

### Run time

The bench took 52.7, 49.1 and 67.2 minutes of CPU at tt, ss and ff, 169 CPU-minutes for the three corners against the 210 that the CI budget gives the row, while the sign-off run kept 8 to 20 simulations running on 8 cores. The step run takes 63 to 73 % of it. Its CPU a cycle has about doubled since the runs before the ring's change and the monitor's joining the whole deck (tt 12 to 29 s a cycle, ff 18 to 39 s), and at ff it sets the sign-off run's wall time. The settling run stays at 100 cycles on the core that is not on the chain.
