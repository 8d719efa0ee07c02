# Digital-to-time converter

The DTC delays the rising edge of the divider output `div` to `fb` by a fixed base delay plus code times one LSB, where the code is the accumulator residue and one LSB is Tvco/256. The full scale (255 LSB) is set by the gain code, which trims the current that starves every delay cell. It is one xschem leaf, `cells/dtc.sch`, of kit transistors and cap_mim_m3_1 capacitors. The schematic is written by tools/dtc_schematic.py (see Schematic below).

## Ports

| Port | Direction | Function |
|---|---|---|
| div | in | divider output, one rising edge per reference period |
| code0..code7 | in | residue with code0 as the LSB, changed once after fb rises and static until the next div edge |
| gain0..gain8 | in | gain DAC code; a higher code gives a longer full scale |
| ibias | in | 10 uA sourced into the pin by the bias block, into the DAC's diode side (about 0.43 V) |
| fb | out | delayed edge, high for 2.2 ns (ff) to 7.2 ns (ss); drives the PFD, the sense flip-flop and the fb-domain clock |
| vdd, vss | supply | |

## Delay chain

The chain has nine identical current-starved cells. Each cell is a pMOS starving source (40 x 1/0.15 um) in series with a pMOS fire switch that charges its node `x` from 0 V. The node `x` carries a fixed load of eight 1 x 1 um MIM units and the code loads, each a MIM unit behind its own 0.84/0.15 um nMOS switch. A small low-threshold inverter watches `x`, and two more inverters sharpen the edge that starts the next cell. The delay of a cell is therefore close to the charge on `x` at the trip point divided by the starving current, and each unit capacitor adds the same delay in every cell.

| Cell | Code load (units) |
|---|---|
| fine | code0..code4 as 1, 2, 4, 8, 16, plus one off switch so its junctions match the others |
| c5 | code5, 32 |
| c6a, c6b | code6, 32 each |
| c7a..c7d | code7, 32 each |
| dum | none, 32-unit off switch |

The cells fire in the order c7a c6a c7b fine c5 c7c c6b c7d dum. Every cell that fires moves the shared starving bias by about 1 mV, so a cell's current depends slightly on its place in the chain. The common-centroid order puts the cells of each bit around the middle of the chain, and the dummy cell gives the last coded cell the same load as the others. Three inverters follow each ramp because with one, a loaded cell slowed the start of the next cell and the bits were no longer additive (doc/failures has the cases met).

## Start and clear

A rising edge of `div` makes a short pulse (three long-channel inverters and a NAND) that sets a NAND latch. While the latch is reset, a clear signal holds every `x` at ground through a 2 um nMOS in each cell. Setting the latch releases the clear through one inverter and starts the first cell through three, so the clear lets go first, and the chain then runs to the end whatever the width of the `div` pulse. Three inverters after `fb` (the reset path) reset the latch, which asserts the clear and holds every cell cleared until the next `div` edge.

The reset path sets how long `fb` stays high, and the sense flip-flop samples the level of `fb` with the trim-delayed reference (doc/pfd.md). An `fb` edge that comes earlier than the pulse width before the sampling edge has fallen again when the flip-flop decides, and reads as late. The loop's frequency step drives `fb` up to 1.18 ns early, so the pulse must last at least 2 ns at ff (doc/failures/loop-sense-short-fb-pulse.md). The second and third inverters are therefore slow only in the direction that resets the latch: r2 has a 0.42/2 um pull-up and rst_b a 0.42/2.5 um pull-down, while their other devices are short. The reset reaches the latch 1.8 ns (ff), 2.5 ns (tt) or 3.7 ns (ss) after `fb` rises and lets go within a few hundred picoseconds of `fb` falling.

The clear does not end the pulse at once. While the latch is set every fire switch is on, and a clear device cannot pull its `x` below the trip point of the watching inverter against the starving source. Each cell is cleared only after the cell before it, when that cell's output turns its fire switch off, so the clear ripples along the nine cells and `fb` falls when it reaches the dummy cell. The ripple takes about 0.4 ns at ff, 1 ns at tt and 2.9 to 3.5 ns at ss with the 799 MHz gain code, which puts the pulse at ss above the 6 ns aimed at (doc/failures/dtc-clear-ripple.md).

| Pulse width of `fb` (ns) | tt | ss | ff | ff, 1.71 V, 125 °C | ss, 1.71 V, -40 °C |
|---|---|---|---|---|---|
| fast bench, 17 codes, narrowest to widest | 3.50 to 3.53 | 6.62 to 7.22 | 2.18 to 2.19 | not run | not run |
| short deck, codes changed 1.1 ns after `fb` rises | 3.50 to 3.52 | 6.62 to 7.21 | 2.18 to 2.19 | | 3.78 to 3.79 |
| short deck, codes changed 9 ns after `div` | | | | 4.78 to 5.11 | |
| before the change, short deck | 1.36 to 1.38 | 3.38 to 3.96 | 0.70 | 2.35 to 2.67 | 1.24 (gain 93) |

The fast bench row gives its `fb_pulse_ns` and `fb_pulse_widest_ns` at the 799 MHz gain code. The short deck is a copy of the fast bench's deck with the clear, latch and reset nodes saved, run outside the project and not committed. It ran at the 799 MHz gain code of each corner (97, 93 and 121). At the two crossings no gain code was searched: ff, 1.71 V, 125 °C ran at 121 and ss, 1.71 V, -40 °C at 120, where no gain code reaches 799 MHz. It changed the codes either 9 ns after each `div` edge, as the benches do, or 1.1 ns after each `fb` edge, as the loop deck's logic does, which is before the clear at every corner. With the early change it saw exactly one `fb` edge in every period, and the delays of the periods that followed were within 2 ps of the runs with the late change (the deck printed them to 1 ps). In every run the latch's reset input was back high at least 8.5 ns before the next `div` edge, also at ss with code 255 at gain code 295 (the 400 MHz code that the first DAC needed), where `fb` rises 5.8 ns after `div`, and the clear let go 0.22 to 0.36 ns after the `div` edge, as before the change.

With neither input of the latch active, the DC operating point has three solutions, and ngspice can settle on the one halfway between the two states. Every deck therefore lets one `div` edge pass before it measures.

## Gain DAC

The DAC sets the ratio of one current mirror. Its nMOS units (6.72/3 um) share the gate node `ibias`, which takes the 10 uA from the bias block. 230 units are always diode-connected, 230 always feed the output, and gain bit b moves a group of 2^b units from the output side (bit low) to the diode side (bit high). The output current is

    Iout = 10 uA x (230 + 511 - g) / (230 + g)

so the full scale, close to 1/Iout, follows (230 + g)/(741 - g). This curve is close to exponential, so a step of one code changes the full scale by about 0.4 % over the whole range. Every step of the code moves a net one unit from the output side to the diode side, so with matched units the DAC is monotonic. The steering switches are sized per unit so every group sees the same drop. Iout feeds a pMOS diode (0.8/0.15 um) that sets `vbp` for the nine starving sources (1:50), and `vbp` is held by 1.6 pF of MIM to vdd against the kick of each firing cell.

At a carry into bit b the DAC swaps a group of 2^b units for the 2^b - 1 units of the lower groups, so the threshold mismatch of about 2^(b+1) units lands on a one-code step. The LMS dithers across one code and leaves a gain error of up to half that step, so the largest step under mismatch must stay within 1 % of the gain. The units run in weak inversion, where threshold mismatch costs most current, and their area is set by this limit. Units of 0.42/3 um stepped by up to 1.37 % (doc/failures/dtc-gain-dac-mismatch.md), and the 6.72/3 um units step by at most 0.73 %. Their gate area, about 15000 um^2 in all, sits on `ibias`.

## Schematic

tools/dtc_schematic.py writes cells/dtc.sch, with the sizes as constants and loops over the cells, code bits and gain bits. `div` enters on the left and runs through the input buffer, the set pulse and the start latch, with the reset path from `fb` drawn under the latch beside the clear driver. The start delay and the nine cells in firing order follow along one signal row to the `fb` pin on the right. Each cell is drawn the same way: the starving source and fire switch above the row, the idle pull-down below it, the loads hanging from `x` (clear device, fixed capacitor, code switches with their capacitors, and the off switch of the fine and dummy cells), then its three inverters. `vbp` runs as a wire over the sources. The code and gain buffers sit below the start path, and the gain DAC to their right, with `ibias` entering on the left and `vbp` leaving on the right. The supplies, the clear, the buffered code bits and the gain bits reach their gates through labels. A short comment beside each device gives the reason for its size, once for the repeated cells at c7a and once for each column of buffers. The devices are listed in the same order as before the redraw, so the netlist is the same file.

The redraw was checked by netlisting the schematic before it (with the resized reset path) and after it with the project's xschem command (`make build/xschem/dtc.spice`) and comparing the two netlists with `diff`. They are identical apart from the comment line that names the schematic's path.

## Bench

`python3 benches/dtc.py` runs under signoff or with the SIGNOFF variables set, in one of three modes.

| Mode | Configuration and bench | Runs |
|---|---|---|
| full sweep (no option) | signoff/venfracsynth.toml, dtc; `make dtc` | full scale at gain 0, 128, 256, 384, 511 and both sides of every carry into bits 6 to 8, the gain code for 1.25 ns, then every code 0 to 255 one per 50 MHz period and jumps 255 to 0 to 255 to 0 |
| `--inl` | signoff/dtc.toml, dtc (row dtc_inl) | the gain code for 799 MHz, then 17 codes in one transient, INL over all 256 codes from bit weights |
| `--gain-mismatch` | signoff/dtc.toml, dtc_gain (read by no row) | full scale at 63, 64, 65 and likewise around every carry into bits 6 to 8, 21 gain codes in one run |

The bench drives `div` through 50 ohm and a kit inv_4, code and gain through kit inv_1 cells, takes ibias from the `bias` cell, and loads `fb` with 10 fF of MIM and two kit inv_2 inputs. The configuration of the drawn block (signoff/dtc.toml) gives a netlist that holds the dtc cell alone, so the bench includes build/xschem/bias.spice whenever the netlist it is given has no `bias` subcircuit. The decks run with trtol=1 and reltol=3e-4, which keeps the delays of codes 0 to 8 within 0.4 ps of a run at reltol=1e-4.

### Full scale and gain code

Each gain code is simulated from its own operating point for three reference periods at codes 0, 0 and 255, and the full scale is the delay at code 255 less the one at code 0 before it. The first period only brings the start latch into its reset state. The search for a target full scale starts from the unit-count shape fitted to the tt full scale at gain 0, 97 and 511, and corrects it by every code measured so far. It measures the code that this model predicts and its neighbour towards the target, two codes in one run, until two adjacent codes bracket the target, and returns the closer of the two. Without mismatch at tt one run is enough, and under mismatch it takes two or three runs of four to six codes in all. `venfracsynth.dtc.gain_preset` is the same search, used by the loop and power benches with the coarse grid measured first.

### INL from bit weights

The `--inl` mode takes codes 0, 1, 2, 4, 8, 16, 31, 32, 63, 64, 85, 127, 128, 170, 191, 192 and 255 in rising order, one per 50 MHz period, after one period at code 0. The delay of a code depends slightly on the codes fired just before it, and in a rising order each code follows one near it, as in the full sweep. A least-squares fit of the base delay and the eight bit weights to all 17 delays gives the delay of every other code as the sum of its bits' weights. The INL is the endpoint INL over all 256 codes of that table, with the measured delay in place of the weighted sum at each measured code.

Every measured code is also predicted from the fit to the other 16, and a code whose delay lies more than 0.5 LSB from that prediction fails the run. In the full sweeps each delay lies about 0.08 LSB rms off a least-squares fit of bit weights, mostly from the simulator's time step (doc/failures/dtc-timestep.md), which puts the largest of 17 such checks near 0.3 LSB without any fault, and the carries of bits 6 and 7 add up to 0.2 LSB of their own in the runs without mismatch. The checks therefore catch a bit that is off by half an LSB or more, but not the smaller non-additivity that both the full sweep and the fast bench see. A first tolerance of 0.3 LSB failed the ss run without mismatch and 10 of the 24 mismatch runs below (doc/failures/dtc-inl-check-tolerance.md).

The bench prints the preset gain and its full scale, the eight weights in ps, each check in LSB, the base delay, the LSB and full scale of the run, the signed worst INL and its code, and `inl_lsb`, its magnitude, which the row holds to 1 LSB. Both this mode and the full sweep also print `fb_pulse_ns` and `fb_pulse_widest_ns`, the narrowest and widest `fb` pulse (vdd/2 to vdd/2) of the run after its first period. A pulse still high at the end of the run or high for a whole period fails the measurement. `venfracsynth.dtc.characterise` makes the same measurement for the model's parameters, with the coarse grid of gain codes measured first so that the model also gets the gain curve.

### Gain DAC under mismatch

The `--gain-mismatch` mode prints the full scale at each of its 21 gain codes and the one-code step of every adjacent pair in percent of the gain, and fails when a step lies more than 1 % either way. Each sample also writes `gain_steps.json` in its run folder. `python3 benches/dtc.py --collect-gain-steps build/signoff/dtc.sim.dtc_gain` gathers them into venfracsynth/data/dtc_gain_steps.json, which the model's LMS run reads.

## Results

Every figure comes from the schematic, with junction areas and no wire load inside the cell.

### Gain DAC

| Figure | tt | ss | ff |
|---|---|---|---|
| full scale at gain 0 (ns) | 0.841 | 0.928 | 0.759 |
| full scale at gain 511 (ns) | 5.72 | 5.80 | 4.84 |
| gain range | 6.80 | 6.25 | 6.38 |

These come from a run of the gain deck at gain 0 and 511 at each corner without mismatch, made before the gain deck gained its first period. Both 1.25 ns and 2.5 ns lie inside the range at every corner. The full sweep at tt, with three periods a gain code, gives 0.841 and 5.72 ns and a range of 6.80, and its one-code steps at the checked carries lie between 0.35 and 0.40 %.

| Mismatch, 8 samples, one-code step (% of gain) | tt | ss |
|---|---|---|
| units 0.42/3 um: largest step | +1.37 | +1.10 |
| units 0.42/3 um: smallest step | -0.85 | -0.63 |
| units 0.42/3 um: samples with a step over 1 % | 4 | 3 |
| units 6.72/3 um: largest step | +0.73 | +0.62 |
| units 6.72/3 um: smallest step | +0.08 | +0.14 |
| units 6.72/3 um: samples with a step over 1 % | 0 | 0 |
| CPU a sample, units 6.72/3 um (s) | 301 to 331 | 243 to 338 |

The runs are `signoff sim signoff/dtc.toml dtc_gain --corner tt,ss --samples 8 -j 2`, one ngspice run of 21 gain codes a sample. The first DAC was run with two periods a gain code and the present one with three. The steps of the present DAC are in venfracsynth/data/dtc_gain_steps.json.

### INL

Without mismatch at tt, the fast bench and the full sweep agree on the magnitude of the worst INL within 0.01 LSB, although the full sweep finds it at code 110 and the fast bench at code 128 (+0.36 LSB in the full sweep). On mismatch sample 1 at tt they agree within 0.07 LSB, where the full sweep also finds the delay stepping backwards in code.

| Run | Gain code | LSB (ps) | Worst INL (LSB) | Largest check (LSB) | CPU (s) |
|---|---|---|---|---|---|
| full sweep, tt, no mismatch | 96 (1.25 ns) | 4.886 | -0.44 (code 110) | | 1510 |
| fast, tt, no mismatch | 97 (799 MHz) | 4.901 | +0.43 (code 128) | 0.21 | 98 |
| full sweep, tt, sample 1 | 89 (1.25 ns) | 4.881 | +1.81 (code 144) | | 1505 |
| fast, tt, sample 1 | 90 (799 MHz) | 4.899 | +1.88 (code 151) | 0.26 | 167 |
| fast, ss, no mismatch | 93 (799 MHz) | 4.897 | +0.52 (code 140) | 0.38 | 148 |
| fast, ff, no mismatch | 121 (799 MHz) | 4.884 | +0.48 (code 128) | 0.28 | 146 |

The full sweeps are `signoff sim signoff/venfracsynth.toml dtc --corner tt` and the same bench run by hand with the header of tt sample 1. The fast runs are `signoff sim signoff/dtc.toml dtc --corner C --samples 0` and sample 1 of the run below. The 17 codes of the full sweep put through the fast bench's fit give -0.41 LSB without mismatch and +1.79 LSB on sample 1, and its checks reach 0.24 LSB. Code by code, the weighted table and the full sweep differ by up to 0.39 LSB, while the full sweep's own delays scatter by 0.08 LSB rms about a least-squares fit of bit weights.

| `signoff sim signoff/dtc.toml dtc --samples 8` | tt | ss | ff |
|---|---|---|---|
| worst INL over the 8 samples (LSB) | 0.29 to 1.88 | 0.33 to 1.41 | 0.60 to 2.11 |
| samples with INL over 1 LSB | 2 | 2 | 4 |
| runs with a check over 0.3 LSB | 1 | 5 | 4 |
| largest check (LSB) | 0.44 | 0.38 | 0.49 |
| rms error of the bit 5, 6 and 7 weights (LSB) | 0.43, 0.56, 0.79 | 0.32, 0.44, 0.62 | 0.55, 0.73, 0.97 |
| gain code for 799 MHz | 78 to 115 | 77 to 108 | 99 to 143 |
| LSB (ps) | 4.886 to 4.901 | 4.886 to 4.900 | 4.884 to 4.897 |
| CPU a run (s) | 110 to 176, mean 154 | 157 to 204, mean 178 | 151 to 184, mean 165 |

These runs were made with the first tolerance of 0.3 LSB, so the 10 runs with a check over it exited non-zero and signoff counted no value from them. Their INL in the table is the figure they printed before failing. No check in the 24 runs exceeds the present 0.5 LSB, and the runs have not been repeated with it. The CPU a run is above the two minutes planned because under mismatch the gain search takes two or three runs of the gain deck, where tt without mismatch takes one.

### Reset path resized

The fast bench was run again without mismatch at each corner after the reset path was resized, with `signoff sim signoff/dtc.toml dtc --corner C --samples 0`, one run at each corner and two at a time. The netlist from before the change, put through the same bench at tt outside signoff, gave exactly the earlier figures again, so the differences below come from the change. The full sweep was not run again.

| Fast bench, no mismatch | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| gain code for 799 MHz | 97 | 97 | 93 | 93 | 121 | 121 |
| LSB (ps) | 4.901 | 4.901 | 4.897 | 4.898 | 4.884 | 4.885 |
| worst INL (LSB) | +0.43 (code 128) | +0.43 (code 128) | +0.52 (code 140) | +0.57 (code 128) | +0.48 (code 128) | +0.48 (code 128) |
| largest check (LSB) | 0.21 | 0.33 | 0.38 | 0.34 | 0.28 | 0.33 |
| base delay (ns) | 2.262 | 2.262 | 2.75 | 2.750 | 1.93 | 1.933 |
| power at 50 MHz (mW) | 0.665 | 0.669 | 0.88 | 0.889 | 0.43 | 0.434 |
| `fb` pulse (ns) | 1.36 to 1.38 | 3.50 to 3.53 | | 6.62 to 7.22 | | 2.18 to 2.19 |
| CPU (s) | 98 | 151 | 148 | 201 | 146 | 171 |

The gain codes are the same, the LSB is within 0.03 % and the worst INL within 0.05 LSB. The checks of the fine codes moved by up to 0.28 LSB at tt and the fitted bit weights by up to 0.39 ps (0.08 LSB, bit 1 at tt), which is the size of the time-step scatter of a delay described above, and every check stays under the 0.5 LSB tolerance. The power rose by about 0.5 %, the cost of the slow edges in the reset path. The CPU figures of the new runs come from a machine running 16 ngspice runs on 8 cores. The netlist from before the change took 122 s at tt under that load, against 98 s in its first run, so the new reset path costs about a quarter more CPU at tt.

### Other figures

The tt column comes from the full sweep of the present DAC above, with the 1.25 ns preset. The base delay and power at ss and ff come from the fast runs of the present DAC without mismatch, at the 799 MHz code. The gain codes at ss and ff come from the first DAC (units of 0.42/3 um) and were not run again.

| Figure | tt | ss | ff |
|---|---|---|---|
| gain code for 1.25 ns / 2.5 ns | 96 / not run | 93 / 295 (first DAC) | 118 / 328 (first DAC) |
| DNL (LSB) | +0.68 | not run | not run |
| settling after a 255-code jump (ps) | -1.0 | not run | not run |
| base delay at the preset (ns) | 2.26 | 2.75 | 1.93 |
| power at 50 MHz, DTC supply (mW) | 0.71 | 0.88 | 0.43 |
| fb rise / fall, 10 to 90% (ps) | 109 / 71 | not run | not run |
| starved ramp at the trip point (V/ns) | 4.0 to 16.7 | not run | not run |

The power does not include the 10 uA that the bias block sources into `ibias`.

## Limits

The row dtc_inl (INL within 1 LSB over 8 samples at tt, ss and ff) is not met. Under mismatch the coarse bits are off by up to 1.9 LSB (bit 7 at ff), because each of the seven coarse cells has its own starving source and its own watching inverter, and the delay per unit capacitance of a cell (trip voltage over starving current) differs from cell to cell. The spread of the bit 5, 6 and 7 weights (one, two and four cells of 32 units) matches a delay per unit that varies by about 1.2 % rms from cell to cell at tt and up to 1.6 % at ff. The kit gives the starving source (40 x 1/0.15 um) a threshold spread of about 2.4 mV and the watching inverter's devices (1/0.15 and 0.42/0.15 um) about 20 mV each, so the trip point is the likely larger part, but the two have not been separated by simulation. By the same scaling the cells would have to match to about 0.5 % rms for 8 samples to stay within 1 LSB. Larger watching inverters and starving sources, or all coarse loads of a bit on one cell, are the ways open, and neither has been tried. Under mismatch the checks reach 0.49 LSB, so at a code that the fast bench does not measure its INL may be off by about that much.

At three of the four crossings of the specification's ranges outside the corners, the full scale reaches only one of 1.25 ns and 2.5 ns, because the bias current spreads by 2.6 to 1 there (doc/failures/dtc-crossing-range.md, measured with the first DAC). The power at ss (0.88 mW) leaves little of the 1 mW budget. Random jitter has not been estimated, and the full sweep reports the ramp rates for that estimate. The row dtc_inl is meant for the extracted DTC, but the DTC is not drawn yet, so signoff/dtc.toml simulates the schematic. All figures are from the schematic.
