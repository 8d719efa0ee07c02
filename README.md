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

RESULTS_TABLE

The rows of the specification that are not met yet, and the parts not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Use

Two commands do all the set-up on a fresh machine with the tools listed below:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | installs the Python packages, netlists the schematics, builds the accumulator for d_cosim, and runs the closed loop at the corner (tt, ss or ff) |
| `make check` | the same set-up, then the unit tests, `signoff run` on signoff/venfracsynth.toml, and a print of signoff/pending; `.ci/run` calls it |

Other targets: `make osc`, `make duty`, `make pfd_pump` and `make dtc` run one bench at `CORNER`, `make blocks` runs the block benches, `make loop-whole CORNER=tt` runs the whole transistor deck until it settles (about 45 minutes of CPU at tt), and `make plots` redraws doc/plots from the last runs.

The machine needs ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog, Python 3.11, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. The Python packages are in requirements.txt.

## Sign-off

The project needs the `signoff` command, which is installed on the machine (`signoff help`). It runs the project's benches at the corners of signoff/venfracsynth.limits.toml, a locked copy of the specification's limits, and holds every figure to them. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is on signoff/pending.

## Closed-loop bench

The whole transistor deck of the loop takes about 45 minutes of CPU at tt, more than the 25 minutes a corner that the bench may take. The `loop` bench therefore judges lock by two runs, as the specification allows, and every figure it prints is named after its run:

- The settling run (`settle_*`) keeps the reference buffer, phase detector, pump, filter, bias and DTC as transistors and replaces the oscillator and dividers with a phase integrator and a cycle counter, fitted to the oscillator bench at that corner. It starts from the preset band, vctrl and DTC gain with 1 ns of phase error at ratio 15.98 and runs 150 reference cycles.
- The transistor run (`transistor_*`) runs the whole transistor deck for ten reference cycles, started from the settled vctrl with fb 100 ps late. Every division cycle must hold the count that the accumulator's carries give, no edge may slip, and the pump must raise vctrl and shrink the error.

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
