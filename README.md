# venfracsynth

venfracsynth is a fractional-N clock generator IP for SKY130. It multiplies a 50 MHz crystal reference to any frequency from 400 to 800 MHz at 1.8 V ±5 % over -40 to 125 °C. A first-order accumulator sets the ratio N = Nint + F between 8 and 16, and a digital-to-time converter (DTC) delays each divided edge by the accumulator's residue, so the phase detector sees the fractional error cancelled before it reaches the loop. A sign-LMS calibrates the DTC's gain against the oscillator period, and an offset loop trims the sense flip-flop that gives it the sign of the phase error. The loop is a charge-pump PLL with a current-starved ring oscillator of 16 bands, a pulse-swallow divider of TSPC logic and a passive second-order filter. Every analog block is a transistor circuit of the kit's devices, and the control logic is synthesisable SystemVerilog.

## Block diagram

```
ref_in ─► refbuf ─► pfd + sense flip-flop (trim) ─► pump ─► filter ─► vctrl ─► ring (16 bands) ─► combiner ─► clk_out
                         ▲        │                                                      │
                         │      sign                                                     │
                        dtc ◄─────────── counters (P, S) ◄── prescaler ÷2/3 ◄────────────┘
                         ▲ code[7:0], gain[8:0]     ▲ p[3:0], s
                         └──── logic: fb domain (accumulator, LMS, offset loop) ──┘
                               logic: clk_ref domain (registers, sequencer, band search, lock, monitor search)
bias (beta multiplier) ─► pump, dtc, monitor
```

| Block | Kind | Source | Design note |
|---|---|---|---|
| refbuf | leaf | cells/refbuf.sch | doc/pfd.md |
| pfd | leaf | cells/pfd.sch | doc/pfd.md |
| pump, filter, bias | leaves | cells/pump.sch, filter.sch, bias.sch | doc/pump.md |
| ring | SPICE of leaves | spice/ring.spice, cells/ring_bias.sch, ring_stage.sch, ring_bank.sch | doc/ring.md |
| combiner | leaf | cells/combiner.sch | doc/ring.md |
| prescaler | leaf | cells/prescaler.sch | doc/divider.md |
| counters | SPICE of leaves | spice/counters.spice, cells/counter_*.sch | doc/divider.md |
| dtc | leaf, drawn in Magic and simulated from its extraction | cells/dtc.sch, layout/dtc.tcl | doc/dtc.md |
| monitor | SPICE of leaves | spice/monitor.spice, cells/monitor_*.sch | doc/monitor.md |
| logic | SystemVerilog | rtl/venfracsynth_logic.sv with registers, sequencer, fb_domain, accumulator, monitor_search, edge_counter, handshake, synchronizer, reset_synchronizer | doc/logic.md |
| venfracsynth | SPICE top | spice/venfracsynth.spice | |
| model | Python | venfracsynth/model.py, params.py, jitter.py | doc/model.md, doc/jitter.md |

## Results

Each figure names the run that made it and says where it comes from: the schematics (transistor netlists written by xschem, with junction areas and estimated wire loads), the extracted layout (the DTC, from Magic through signoff, see doc/dtc.md) or the model (venfracsynth/model.py with parameters measured at the same corner). The DTC is the one drawn block, and every bench that holds it simulates its extraction, in the clock generator's configuration as in its own. Every other block runs from its schematic, the monitor (en low) included in the loop and power decks. CI's `signoff run` judges every row again, and its table (build/signoff/venfracsynth/spec/table.md) holds those figures.

### Rows of the specification

Every figure in this table comes from one whole sign-off run, `.ci/run` on a clean clone of commit bcc3bd9 with an empty HOME on 8 cores (81.8 minutes of wall time and 439 CPU-minutes, with the faults and both configurations, on a machine that also ran about 80 CPU-minutes of other simulations meanwhile), whose table is build/signoff/venfracsynth/spec/table.md.

| Row | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| lock_typical, lock_corners: locked | 1 | 1 | 1 | 1 | schematics with the extracted DTC; loop bench |
| model_agreement: largest per-cycle difference after the 1 % step (% of the step) | 5.0 | 5.3 | 4.6 | 20 max | model against schematics with the extracted DTC; loop bench |
| bandwidth over the 401 channels (MHz) | 2.175 to 2.374 | 1.699 to 2.058 | 2.441 to 2.477 | 1 to 3 | model with the extracted DTC; model bench |
| phase_margin, lowest over the channels (deg) | 60.5 | 60.9 | 59.5 | 50 min | model with the extracted DTC; model bench |
| spur, worst within 25 MHz at 799 MHz after the LMS (dBc) | -46.7 | -51.4 | -52.7 | -32 max | model with the extracted DTC's gain curve, INL and gain DAC mismatch samples (7 at tt, 8 at ss, none at ff); model bench |
| jitter, 10 kHz to 25 MHz at 799 MHz (ps rms) | 7.32, an estimate | | | 15 max (12 stretch), tt | model with device noise and sensitivities of the schematics and the extracted DTC; model bench (doc/jitter.md) |
| power at 800 MHz, N = 16, monitor off (mW) | 5.786 | | | 22 max, tt | schematics with the extracted DTC; power bench; the logic's 6.02 mW (flow, fast corner) not included |
| range_low: lowest band, bottom of the window (MHz) | 257.4 | 200.1 | 333.2 | 400 max | schematic; osc bench |
| range_high: highest band, top of the window (MHz) | 1105.0 | 875.0 | 1380.5 | 800 min | schematic; osc bench |
| band_overlap, worst adjacent pair (%) | 9.73 | 5.86 | 12.60 | 5 min | schematic; osc bench |
| duty_cycle at 800 MHz, 8 mismatch samples (%) | 49.16 to 50.48 | 49.83 to 50.93 | 48.33 to 49.89 | 46 to 54 (48 to 52 stretch) | schematic; duty bench |
| static_phase_error, code 0, three vctrl points, 8 mismatch samples, worst (ps) | 24.1 | 27.8 | 24.6 | 60 max | schematic; pfd_pump bench |
| logic_bench, logic_cases: failures of the cases | 0 of 27 | | | 0, at least 8 cases | model plant with parameters measured on the present design; logic bench (doc/logic.md) |
| logic_reset: output bits X or Z after reset | 0 of 642 | | | 0 | Icarus; logic bench |
| logic_setup_slack, worse of the slow and fast kit corners, 5 % derate (ns) | 0.224 | | | 0 min | routed layout with OpenRCX parasitics; flow bench (doc/flow.md) |
| logic_hold_slack, worse of the two corners (ns) | 0.103 | | | 0 min | the same run |
| logic_route: routing DRC and antenna violations | 0 | | | 0 | the same run |
| monitor_error: largest reading error, 45, 50 and 55 %, 8 mismatch samples (%) | 1.00 | 1.00 | 1.25 | 1 max | schematic; monitor bench; misses at ff, 1 of 72 readings over 1 %, after four recorded attempts (signoff/pending) |

### DTC (signoff/dtc.toml)

The first three rows come from the dtc bench in the same sign-off run; the others name their runs.

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| dtc_inl over 8 mismatch samples, worst of the runs that finish (LSB) | 0.65 (1 run) | 1.23 (1 run) | 1.78 (6 runs) | 1 max, extracted | extracted; 16 of the 24 runs stop on the bench's check of the fine codes, so the row stands on signoff/pending after three recorded attempts |
| dtc_inl without mismatch, worst (LSB) | 0.56 | 0.73 | 0.37 | | extracted; `signoff sim signoff/dtc.toml dtc --corner C --samples 0`, before the bias block's redraw; the tt and ss runs stop on the same check |
| CPU of the INL run (s) | 107 to 136 | 96 to 108 | 89 to 100 | about 120, budget | the sign-off run |
| INL without mismatch, schematic (LSB) | 0.65 | 0.67 | 0.92 | | schematic of the same circuit; the same bench with `--schematic` |
| gain code for 799 MHz, extracted (schematic) | 106 (195) | 116 (184) | 109 (231) | | the runs without mismatch |
| gain range used, full scale at 384 over gain 0, extracted | 6.17 | 4.76 | 7.26 | 5.2 min, design | gain deck on the extraction (doc/dtc.md); signoff/pending |
| fb pulse width at 799 MHz, extracted (ns) | 5.37 to 5.39 | 7.84 to 7.86 | 3.79 | 2 min at ff, design | the runs without mismatch |
| power at 50 MHz, extracted (mW) | 0.810 | 0.924 | 0.746 | 2 max, design | the same runs |
| area (um^2), wiring (fF) | 73 856, 8298 | | | | layout; the sign-off run's pex |
| DRC errors (Magic full rules, KLayout deck), LVS | 0, 0, match | | | 0, match | the sign-off run |
| largest one-code step of the gain DAC, 8 samples (% of gain) | +1.00 (+0.83 up to code 385) | +0.73 | | 1 max, design | extracted; `signoff sim signoff/dtc.toml dtc_gain --corner tt,ss --samples 8 -j 3`, 7 samples at tt (doc/dtc.md) |

### Loop at 400, 600 and 800 MHz (model, extracted DTC, the sign-off run)

| Channel | tt: bandwidth (MHz), margin (deg) | ss | ff |
|---|---|---|---|
| 400 MHz | 2.374, 60.5 | 2.058, 60.9 | 2.453, 59.5 |
| 600 MHz | 2.287, 60.6 | 1.869, 61.4 | 2.467, 59.5 |
| 800 MHz | 2.176, 60.7 | 1.704, 61.7 | 2.462, 59.5 |

In the same model runs the LMS, from ±10 % of gain with ±60 ps of sense offset, converges within 0.5 % of the endpoint gain at every corner, the slowest of the eight runs in 14 883, 10 720 and 19 497 cycles (298, 214 and 390 us) at tt, ss and ff, and ends within 0.14 % of it. From the 799 MHz preset it reaches 400.5 MHz in 66 993, 72 167 and 63 023 cycles (1.34, 1.44 and 1.26 ms), with no cal_fail at 400.5 or 799.5 MHz at any corner. A channel change from 799 to 402.5 MHz and back leaves the worst spur before 200 us at -47.0, -50.3 and -49.1 dBc (doc/logic.md, Gain at a channel change). The jitter estimate at tt splits into ring_bias 5.29, ring_white 3.85, ring_flicker 2.93, pump 1.02, bias_dtc 0.78, filter 0.62, dtc 0.36, bias_pump 0.22 and refbuf 0.04 ps.

### Closed-loop runs (schematics with the extracted DTC, the sign-off run)

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset band, vctrl (V), DTC gain code | 12, 0.846, 106 | 15, 0.732, 116 | 9, 0.888, 109 |
| Settling run: settled error, spread over the last 32 cycles (ps) | +2.6, 29.2 | +7.8, 35.4 | -2.6, 30.6 |
| Step run: output of the last held pass (MHz) | 798.99 | 799.01 | 798.98 |
| Step run: peak error after the step (ps) | -1121 | -1421 | -939 |
| Step run: count errors, slips | 0, 0 | 0, 0 | 0, 0 |
| Step run: sense-sign comparisons judged, wrong | 68, 0 | 68, 0 | 60, 0 |
| Step run: output over the last 8 of the 70 cycles after the step, from the new channel (% of the step) | -1.7 | -6.0 | -0.05 |
| model_error_pct (% of the step) | 5.0 | 5.3 | 4.6 |
| CPU of the bench (min) | 52.7 | 49.1 | 67.2 |

Both decks run without ngspice's device bypass, which had scattered the DTC's edges by a few picoseconds a period and made the ring's frequency wander (doc/loop.md). The step run goes on for 70 cycles after the step, because with the resistor-referred pump the loop at ss settles within 10 % of the step only after about 57 (doc/failures/loop-step-settling-at-ss.md).

The rows of the specification that are not met yet, the parts not built yet and the misses at the crossings are listed with their reasons in signoff/pending, which CI prints.

Plots: doc/plots/layout.png (the drawn DTC, `make layout`), doc/plots/tuning.png (tuning curves at tt, osc bench), doc/plots/step.png (the 1 % frequency step, model against transistors with the extracted DTC at tt, loop bench) and doc/plots/noise.png (phase noise by source at tt, the jitter estimate), the last three from the sign-off run above, and doc/plots/lock.png (the whole transistor deck settling from 1 ns at tt, an earlier run of the loop_whole bench, before the ring's and the pump's changes).

## Use

| Command | What it does |
|---|---|
| `make check` | installs the Python packages, netlists the schematics, builds the logic for d_cosim, draws and extracts the DTC, runs the unit tests, `signoff run` on every configuration in signoff/, and prints signoff/pending; `.ci/run` calls it |
| `make loop CORNER=tt` | the same set-up, then the closed loop at the corner (tt, ss or ff) |
| `make osc`, `make duty`, `make pfd_pump`, `make dtc`, `make power` | one bench at `CORNER` |
| `make blocks CORNER=tt` | the block benches, then the model's parameters at the corner in build/params/tt.json |
| `make model CORNER=tt RATIO=15.98` | the model bench: bandwidth and phase margin of every channel, LMS convergence, spur, jitter estimate at tt, and the step response against the last loop run at the corner |
| `make channel-change CORNER=tt` | the model's channel change from 799 to 402.5 MHz and back on build/params/tt.json (or PARAMS=path), with the spur 200 us after each write |
| `make logic` | the logic's reset test and cocotb bench in Icarus, then the OpenROAD flow |
| `make flow` | the logic through the kit's stock OpenROAD flow on sky130hd into build/flow, with its slack, violations and power (doc/flow.md) |
| `make datasheet` | doc/datasheet.md from the last `make signoff` (tools/datasheet.py); no PDF is made, because the machine has no stock Markdown-to-PDF tool |
| `make synth` | Yosys synthesis of the logic to kit cells, with the cell count |
| `make crossings` | each block's shortest bench at the four crossings of corner and passives (doc/crossings.md) |
| `make loop-whole CORNER=tt` | the whole transistor deck until it settles, 44 to 51 minutes of CPU at tt |
| `make plots` | redraws doc/plots from the last runs |
| `make layout` | draws the DTC in Magic (build/layout/dtc.gds) and its plot doc/plots/layout.png |
| `make extraction` | the DTC's extraction through `signoff extract`, with its fingers merged (build/layout/dtc.spice); part of every build |

The machine needs ngspice 45 with XSPICE and d_cosim, xschem, Magic, KLayout, Icarus Verilog, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. The Python packages are in requirements.txt.

## Sign-off

The project needs the `signoff` command, which is installed on the machine (`signoff help`). It runs the project's benches at the corners of the locked limits (signoff/venfracsynth.limits.toml for the clock generator, signoff/dtc.limits.toml for the DTC as a drawn block) and holds every figure to them. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is on signoff/pending. Four planted slips, each a patch applied to a copy (tests/faults), must be caught: the filter's C1 drawn with 2 units instead of 20, which the phase_margin row catches through the model, the pump's always-on source segment drawn with 5 units instead of 10, which the static_phase_error row catches on the pfd_pump bench, the DTC code taken after the accumulator's update, which the logic bench catches, and each coarse DTC cell drawn with 31 code units instead of 32, which LVS catches in signoff/dtc.toml.

## Closed-loop bench

The whole transistor deck of the loop takes about 1 s of CPU for each nanosecond of a run at tt, so the `loop` bench uses two runs side by side, as the specification allows, and every figure it prints is named after its run:

- The settling run (`settle_*`) keeps the reference buffer, phase detector, pump, filter, bias and DTC as transistors and replaces the oscillator and dividers with a phase integrator and a cycle counter, fitted to the oscillator bench at that corner. It starts from the preset band, vctrl and DTC gain with 1 ns of phase error at ratio 15.98 and runs 100 reference cycles.
- The step run (`step_*`) runs the whole transistor deck with the fb-domain logic in d_cosim. It starts in lock at 15.98, with vctrl corrected from held passes until the output is within 0.05 % of 799 MHz, and after 5 cycles steps the ratio to 15.82 through the accumulator for 70 cycles, where the output over the last 8 cycles must lie within 10 % of the step from the new channel. Every division cycle must hold the count that the accumulator's carries give, no edge may slip, vctrl must step the way that corrects every error over 60 ps, and the sense flip-flop's sign must agree with every error over 10 ps. `model_error_pct` is the largest difference of the per-cycle output frequency between the model and the transistors after the step, as a share of the step.

`locked` is 1 only when both runs hold. doc/loop.md describes the bench, the bring-up of the loop and the simulator settings.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics |
| spice | hand-written SPICE above the leaves; spice/behavioural holds the bring-up models |
| rtl | SystemVerilog |
| benches | bench scripts and their ngspice decks |
| venfracsynth | Python: measurements, the model, its parameters and the jitter estimate |
| tests | unit tests; tests/cases holds inputs written here, tests/logic the cocotb bench, tests/faults the planted slips |
| layout | the DTC's Magic script |
| signoff | configurations, locked limits, the pending list and the records of attempts |
| doc | design notes, the design review, failures met, plots |
| tools | the OpenROAD flow's configuration and constraints (tools/flow), the datasheet generator, the extraction's finger merger, synthesis script, crossings runner and bring-up tools |
