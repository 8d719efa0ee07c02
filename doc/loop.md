# Closed-loop bench

benches/loop.py closes the loop at the corner that signoff gives it, at ratio 15.98 (Nint = 15, frac = 64225), and prints `locked`, the settled phase error and the output duty cycle. It first measures its own presets at that corner: `osc.preset` finds the band and vctrl that give 799 MHz and the oscillator gain there, and `dtc.gain_preset` finds the gain code whose full scale is one oscillator period. The Icp code is 2 (50 uA) and the trim code 128. Static codes reach the blocks through kit tie cells (sky130_fd_sc_hd__conb_1), the reference enters through 50 ohm and a kit inverter, clk_out drives one sky130_fd_sc_hd__clkbuf_16 input and 100 fF, and the accumulator runs through d_cosim with its outputs through kit inverters.

Every run begins with a first pass in which the phase detector is held. That pass gives the time of an fb edge, and the real run then places a reference edge the chosen error ahead of it and releases hold 5 ns before. Up to the release both runs are the same circuit from the same starting point, so the first comparison sees the chosen error within a few picoseconds.

Neither deck has a reliable operating point of its own under ngspice's device bypass, which keeps the transient fast: gmin stepping fails at some corners, and its last step ends on a point that is not a solution (doc/failures/loop-bias-operating-point.md). The bench therefore first takes the settling deck's operating point once with bypass off, in a one-step run that writes every node, and checks that dynamic gmin stepping converged, that hold reads vdd and that the bias is on. Both runs pin their nodes to it by `.ic`: the settling deck all of them, the whole deck the 345 that it shares (bias, pump, filter, DTC, reference path, PFD, the ring's V-to-I and the static codes), with vctrl and the filter's C1 node from the end of the settling run. Only the ring, combiner and dividers are left to the whole deck's operating point, and they run within a few nanoseconds of the first pass.

## Two runs

The whole transistor deck (benches/loop.sp, about 950 devices) needs 44 minutes of CPU at tt for 150 reference cycles, well over the 25 minutes a corner that the bench may take. The bench therefore uses the two runs that the specification allows.

| Run | Deck | What is transistors | Start | Length | Figures |
|---|---|---|---|---|---|
| settling | benches/loop_settle.sp | refbuf, pfd, pump, filter, bias, dtc, and the ring's V-to-I as the load on vctrl | preset vctrl, 1 ns of phase error (fb late) | 150 reference cycles | `settle_*` |
| transistor | benches/loop.sp | every block | vctrl and C1 node from the end of the settling run, fb 100 ps later than the settled error | 10 reference cycles | `transistor_*`, `duty_pct`, `output_mhz` |

In the settling run the oscillator is a phase integrator whose rate is the frequency that `osc.preset` measured, plus the measured gain times the departure of vctrl from its preset. The dividers are a cycle count kept by the logic beside the accumulator (spice/behavioural/divider_count.sv): div rises where the integrated phase reaches the count, and the count then moves on by 2P + S from the accumulator's p and s at that edge, as the counters do. A constant delay from the oscillator to div is left out, because inside the loop it only moves the oscillator's phase.

`settle_locked` is 1 when, over the last 32 reference edges, each has exactly one fb edge within half a period, every phase error lies within 100 ps, and the mean error of the last 16 edges differs from that of the first 16 by less than 25 ps (`measure.lock_state`). The transistor run checks that it started in lock, that is with the output of its held first pass within 0.5 % of 799 MHz (farther off, the output would drift 100 ps a reference cycle, as much as the phase step); that every division cycle counts exactly the 15 or 16 clk_out cycles that the accumulator's carries give (`venfracsynth.accumulator`); that no edge slips; and that the correction has the right sign: at every comparison whose error exceeds 60 ps (beyond the pump's worst static error), vctrl, averaged over one oscillator period 0.5 ns clear of both edges, steps up when fb is late and down when it is early (`measure.control_steps`, `measure.correction_agrees`). The error itself is not required to shrink over the ten cycles: the fitted oscillator of the settling run and the transistor ring differ by up to 0.3 % at the same vctrl, so the transistor run starts up to 60 ps a cycle off in frequency, and ten cycles show the loop turning that drift round, not its end. `locked` is 1 only when the settling run locked and every check of the transistor run holds.

## Simulator settings

ngspice lowers trtol to 1 when XSPICE devices are present. Over 40 cycles of the settling deck the DTC delays, fitted against the code, left these residues:

| Maximum step | trtol | DTC residue, rms | CPU for 800 ns |
|---|---|---|---|
| 100 ps | 7 | 18 ps | 187 s |
| 50 ps | 7 | 13 ps | 186 s |
| 100 ps | 2 | 7 ps | 210 s |
| 25 ps | 7 | 3.9 ps | 418 s |
| 100 ps | 1 | 3.4 ps | 360 s |

The settling deck runs at 100 ps and trtol 2. The whole deck keeps 25 ps (50 steps a cycle at 800 MHz) with trtol 7. KLU and device bypass are on in both.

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

Runs of `signoff sim signoff/venfracsynth.toml loop --corner C` on the committed bench, the three corners side by side on one machine, one thread each. All figures come from the schematics.

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset band, vctrl (V), gain code | 13, 0.858 | 15, 0.755 | 9, 1.053 |
| Oscillator gain at the preset (MHz/V) | 188.0 | 172.6 | 191.7 |
| Settling run: error after 10, 25, 50, 100 cycles (ps) | +55, -156, -71, -36 | -60, +23, +4, -8 | +9, -256, -33, +1 |
| Settling run: settled error, spread over the last 32 cycles (ps) | -10.2, 34.6 | -13.7, 27.9 | -6.1, 35.9 |
| Settling run: vctrl at the end (V) | 0.8585 | 0.7568 | 1.0515 |
| Transistor run: output of the held first pass (MHz) | 800.18 | 799.15 | 800.20 |
| Transistor run: first and mean of the last three errors (ps) | +75.9, -128.5 | +66.1, -114.0 | +89.3, -149.0 |
| Transistor run: vctrl step at the first comparison (mV) | +1.83 | +1.63 | +1.96 |
| Transistor run: comparisons judged, all the right way | 9 | 9 | 8 |
| Transistor run: count errors, slips | 0, 0 | 0, 0 | 0, 0 |
| Transistor run: duty cycle (%), output (MHz) | 49.4, 799.8 | 49.9, 799.6 | 48.8, 799.9 |
| locked | 1 | 1 | 1 |
| CPU: characterise, snapshot, settling, transistor (s) | 159, 4, 999, 623 | 195, 4, 991, 548 | 160, 6, 1043, 463 |

The ten cycles of the transistor run end with the mean error 115 to 150 ps early at every corner. At tt and ff the transistor ring's held first pass runs 0.15 % fast at the settled vctrl, which moves fb by about 30 ps a cycle; the loop's steps follow the sign of each error, and the output averaged over the ten cycles is within 0.05 % of 799 MHz, but ten cycles are short of what the settling run needs: it came within 40 ps of its settled error only after about 100 cycles, and on the way the 1 ns step overshot to -156 ps at tt and -256 ps at ff (cycle 25).

The whole transistor deck was also run at tt until it settled (`signoff sim signoff/venfracsynth.toml loop_whole --corner tt`, beside the three runs above), from the same snapshot with the preset vctrl and 1 ns of phase error, for 150 reference cycles:

| Figure | Whole deck, tt | Settling run, tt |
|---|---|---|
| locked | 1 | 1 |
| Error after 10, 25, 50, 100 cycles (ps) | -105, -203, -100, -24 | +55, -156, -71, -36 |
| Settled error, spread over the last 32 cycles (ps) | -18.0, 32.2 | -10.2, 34.6 |
| vctrl at the end (V) | 0.8522 | 0.8585 |
| Duty cycle (%), output over the last 32 cycles (MHz) | 49.4, 799.01 | (behavioural oscillator) |
| CPU (s) | 3035 | 999 |

The whole deck settles 6 mV lower in vctrl than the settling run, as its ring runs faster than the fitted oscillator at the same vctrl, and it reaches the same settled error within 8 ps. doc/plots/lock.png shows its phase error and vctrl, drawn by doc/plots/lock.py from the lock_transient.csv that the bench writes in its run folder.
