# venfracsynth

venfracsynth is a fractional-N clock generator IP for SKY130. It multiplies a 50 MHz crystal reference to any frequency from 400 to 800 MHz at 1.8 V ±5 % over -40 to 125 °C. A first-order accumulator sets the ratio N = Nint + F between 8 and 16, and a digital-to-time converter (DTC) delays each divided edge by the accumulator's residue, so the phase detector sees the fractional error cancelled before it reaches the loop. The loop is a charge-pump PLL with a current-starved ring oscillator of 16 bands, a pulse-swallow divider of TSPC logic and a passive second-order filter. Every analog block is a transistor circuit of the kit's devices.

## Block diagram

```
ref_in ─► refbuf ─► pfd + sense flip-flop (trim) ─► pump ─► filter ─► vctrl ─► ring (16 bands) ─► combiner ─► clk_out
                         ▲        │                                                      │
                         │      sign                                                     │
                        dtc ◄─────────── counters (P, S) ◄── prescaler ÷2/3 ◄────────────┘
                         ▲ code[7:0], gain[8:0]     ▲ p[3:0], s
                         └──── accumulator (fb domain, SystemVerilog) ──┘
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
| dtc | leaf | cells/dtc.sch | doc/dtc.md |
| accumulator | SystemVerilog | rtl/accumulator.sv | doc/logic.md |
| venfracsynth | SPICE top | spice/venfracsynth.spice | |

## Results

Every figure below comes from the schematics (transistor netlists written by xschem, with junction areas and estimated wire loads), none yet from an extracted layout or from the model. The run that made each is named.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest band, bottom of the window (MHz) | 263.7 | 206.5 | 359.3 | 400 max | osc bench |
| Highest band, top of the window (MHz) | 1027.1 | 879.2 | 1291.9 | 800 min | osc bench |
| Worst overlap of adjacent bands (%) | 9.99 | 6.00 | 12.99 | 5 min | osc bench |
| Kvco/f over the 16 bands (per volt) | 0.225 to 0.246 | 0.211 to 0.242 | 0.230 to 0.245 | 0.20 to 0.25, design | osc bench |
| Output duty cycle at 800 MHz, 8 mismatch samples (%) | 49.1 to 50.1 | 49.6 to 50.5 | 48.5 to 49.7 | 46 to 54 | duty bench |
| Static phase error, code 0, three vctrl points, 8 mismatch samples, worst (ps) | 33.0 | 40.3 | 27.1 | 60 max | pfd_pump bench |
| Net charge with hold high, ref and fb beating, 100 ns (fC) | 0.0004 | 0.009 | 0.0004 | none | pfd_pump bench |
| DTC gain range, full scale at gain 0 to 511 | 6.56 (0.85 to 5.57 ns) | 6.06 | 6.06 | 5.2 min, design | dtc bench |
| DTC LSB at the 799 MHz gain code (ps) | 4.89 | 4.90 | 4.89 | Tvco / 256 | dtc bench |
| DTC INL, endpoint, all 256 codes (LSB) | +0.48 | +0.31 (12 codes) | +0.43 (12 codes) | 1, design | dtc bench |
| Divider count errors, N = 8 to 16 and 15/16 alternating | 0 | 0 | 0 | 0 | divider bench |
| Ring and combiner power near 800 MHz (mW) | 2.49 | 2.16 | 2.97 | 7 of 22, budget | osc bench |
| Closed loop at ratio 15.98: locked | 1 | 1 | 1 | 1 | loop bench |
| Settled phase error, settling run (ps) | -10.2 | -13.7 | -6.1 | none | loop bench |
| Output duty cycle, transistor run (%) | 49.4 | 49.9 | 48.8 | none | loop bench |
| Settled phase error spread, last 32 cycles, settling run (ps) | 34.6 | 27.9 | 35.9 | none | loop bench |
| Transistor run: count errors in 10 division cycles, slips | 0, 0 | 0, 0 | 0, 0 | 0, bench | loop bench |
| Transistor run: output of the held first pass (MHz) | 800.18 | 799.15 | 800.20 | 799 ± 0.5 %, bench | loop bench |
| Transistor run: comparisons over 60 ps with vctrl stepping the right way | 9 of 9 | 9 of 9 | 8 of 8 | all, bench | loop bench |
| Loop bench CPU time, whole bench (min) | 29.7 | 29.0 | 27.9 | none for two runs | loop bench |
| of which settling run, transistor run (min) | 16.7, 10.4 | 16.5, 9.1 | 17.4, 7.7 | | loop bench |

Every figure above comes from the schematics. The osc, dtc (tt) and loop figures are from `signoff sim` runs of the committed benches at each corner. The ss and ff osc and duty figures and the pfd_pump figures are from the same benches run through `signoff sim` with mismatch samples where the row has them, as recorded in doc/ring.md and doc/pump.md. The divider figures are from its bench run with each corner's header outside signoff (doc/divider.md). The ss and ff DTC figures are from a reduced run of 12 codes recorded in doc/dtc.md. At tt the whole transistor deck was also run until it settled (`signoff sim signoff/venfracsynth.toml loop_whole --corner tt`, 150 reference cycles from 1 ns of phase error): it locked with a settled error of -18.0 ps and a spread of 32.2 ps over the last 32 cycles, 49.4 % duty and 799.01 MHz, in 50.6 minutes of CPU; doc/plots/lock.png shows that run.

The rows of the specification that are not met yet, and the parts not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Use

Two commands do all the set-up on a fresh machine with the tools listed below:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | installs the Python packages, netlists the schematics, builds the accumulator for d_cosim, and runs the closed loop at the corner (tt, ss or ff) |
| `make check` | the same set-up, then the unit tests, `signoff run` on signoff/venfracsynth.toml, and a print of signoff/pending; `.ci/run` calls it |

Other targets: `make osc`, `make duty`, `make pfd_pump` and `make dtc` run one bench at `CORNER`, `make blocks` runs the block benches, `make loop-whole CORNER=tt` runs the whole transistor deck until it settles (44 to 51 minutes of CPU at tt in the runs so far), and `make plots` redraws doc/plots from the last runs.

The machine needs ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog, Python 3.11, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. The Python packages are in requirements.txt.

## Sign-off

The project needs the `signoff` command, which is installed on the machine (`signoff help`). It runs the project's benches at the corners of signoff/venfracsynth.limits.toml, a locked copy of the specification's limits, and holds every figure to them. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is on signoff/pending.

## Closed-loop bench

The whole transistor deck of the loop takes about 45 minutes of CPU at tt for 150 reference cycles, more than the 25 minutes a corner that the bench may take. The `loop` bench therefore judges lock by two runs, as the specification allows, and every figure it prints is named after its run:

- The settling run (`settle_*`) keeps the reference buffer, phase detector, pump, filter, bias and DTC as transistors and replaces the oscillator and dividers with a phase integrator and a cycle counter, fitted to the oscillator bench at that corner. It starts from the preset band, vctrl and DTC gain with 1 ns of phase error at ratio 15.98 and runs 150 reference cycles.
- The transistor run (`transistor_*`) runs the whole transistor deck for ten reference cycles, started in lock from the settled vctrl with fb 100 ps late. Its held first pass must run within 0.5 % of the target, every division cycle must hold the count that the accumulator's carries give, no edge may slip, and at every comparison with more than 60 ps of error vctrl must step the way that corrects it.

`locked` is 1 only when both hold. doc/loop.md describes the bench, the bring-up of the loop and the simulator settings.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics |
| spice | hand-written SPICE above the leaves; spice/behavioural holds the bring-up models |
| rtl | SystemVerilog |
| benches | bench scripts and their ngspice decks |
| venfracsynth | Python: measurements and the runs the benches share |
| tests | unit tests; tests/cases holds inputs written here |
| signoff | configuration, locked limits and the pending list |
| doc | design notes, the design review, failures met, plots |
| tools | bring-up tools |
