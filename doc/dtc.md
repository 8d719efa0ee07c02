# Digital-to-time converter

The DTC delays the rising edge of the divider output `div` to `fb` by a fixed base delay plus code times one LSB, where the code is the accumulator residue and one LSB is Tvco/256. The full scale (255 LSB) is set by the gain code, which trims the current that starves every delay cell. It is one xschem leaf, `cells/dtc.sch`, of kit transistors and cap_mim_m3_1 capacitors, and it is the one block of the clock generator that is drawn: layout/dtc.tcl draws it in Magic, and its own row (signoff/dtc.toml) simulates its extraction (see Layout below). The clock generator's benches simulate its extraction too (see In the clock generator's benches).

## Ports

| Port | Direction | Function |
|---|---|---|
| div | in | divider output, one rising edge per reference period |
| code0..code7 | in | residue with code0 as the LSB, changed once after fb rises and static until the next div edge |
| gain0..gain8 | in | gain DAC code; a higher code gives a longer full scale |
| ibias | in | 10 uA sourced into the pin by the bias block, into the DAC's diode side (about 0.43 V) |
| fb | out | delayed edge, high for 3.8 ns (ff) to 7.8 ns (ss) in the extraction at the 799 MHz gain code; drives the PFD, the sense flip-flop and the fb-domain clock |
| vdd, vss | supply | |

## Delay chain

The chain has ten identical current-starved cells. Each cell is a pMOS starving source (40 x 2/0.3 um) in series with a pMOS fire switch that charges its node `x` from 0 V. The node `x` carries a fixed load of eight 1 x 1 um MIM units and the code loads, each a MIM unit behind its own 0.84/0.15 um nMOS switch. A small low-threshold inverter watches `x`, and two more inverters sharpen the edge that starts the next cell. The delay of a cell is therefore close to the charge on `x` at the trip point divided by the starving current, and each unit capacitor adds the same delay in every cell.

| Cell | Code load (units) |
|---|---|
| head | none, 32-unit off switch |
| fine | code0..code4 as 1, 2, 4, 8, 16, plus one off switch so its junctions match the others |
| c5 | code5, 32 |
| c6a, c6b | code6, 32 each |
| c7a..c7d | code7, 32 each |
| dum | none, 32-unit off switch |

The cells fire in the order head c7a c6a c7b fine c5 c7c c6b c7d dum. The common-centroid order puts the cells of each bit around the middle of the chain. The dummy cell after the last coded cell gives it the same load as the others, and the one ahead of the first coded cell gives c7a a cell's output edge on its fire switch and starts it well after the clear has let go. Without the head cell, c7a counted about 1 % short in the extraction, where `in0` crosses the block and the clear's track runs along the chain. Three inverters follow each ramp because with one, a loaded cell slowed the start of the next cell and the bits were no longer additive (doc/failures has the cases met).

## Start and clear

A rising edge of `div` makes a short pulse (three long-channel inverters and a NAND) that sets a NAND latch. While the latch is reset, a clear signal holds every `x` at ground through an 8 um nMOS in each cell. Setting the latch releases the clear through one inverter and starts the head cell through three, so the clear lets go first, and the chain then runs to the end whatever the width of the `div` pulse. The clear driver is 6/6 um, because with a weaker one the clear was still partly on while the first cell's ramp began, and the first cell's code load counted about 4 % short (doc/failures/dtc-first-cell-clear-release.md). Three inverters after `fb` (the reset path) reset the latch, which asserts the clear and holds every cell cleared until the next `div` edge.

The reset path sets how long `fb` stays high, and the sense flip-flop samples the level of `fb` with the trim-delayed reference (doc/pfd.md). An `fb` edge that comes earlier than the pulse width before the sampling edge has fallen again when the flip-flop decides, and reads as late. The loop's frequency step drives `fb` up to 1.18 ns early, so the pulse must last at least 2 ns at ff (doc/failures/loop-sense-short-fb-pulse.md). The second and third inverters are therefore slow only in the direction that resets the latch: r2 has a 0.42/2 um pull-up and rst_b a 0.42/3 um pull-down, while their other devices are short.

Every fire switch is still on when the clear rises, so each clear device must pull its `x` below the watching inverter's trip point against the starving source. The clear devices are 8 um wide for that reason. With 2 um devices a cell cleared only after the cell before it had cleared and turned its fire switch off, the clear rippled along the chain, and in the extraction `fb` stayed high for 7.1 to 8.0 ns at tt and 10.9 to 11.7 ns at ss, which at the 400 MHz gain code would have run into the next reference period (doc/failures/dtc-clear-ripple.md).

| Pulse width of `fb` (ns), 799 MHz gain code, no mismatch | tt | ss | ff |
|---|---|---|---|
| extraction, narrowest to widest of the INL run | 5.37 to 5.39 | 7.84 to 7.86 | 3.79 |
| schematic, the same bench | 3.25 to 3.26 | 4.77 to 4.78 | 2.30 |
| first extraction, 2 um clear devices | 7.14 to 8.02 | 10.94 to 11.74 | 4.19 to 4.20 |

The rows come from `signoff sim signoff/dtc.toml dtc --corner C --samples 0`, with `--schematic` for the schematic, the last row from the first drawing before the clear devices were widened.

With neither input of the latch active, the DC operating point has three solutions, and ngspice can settle on the one halfway between the two states. Every deck therefore lets one `div` edge pass before it measures.

## Gain DAC

The DAC sets the ratio of one current mirror. Its nMOS units (6.72/3 um) share the gate node `ibias`, which takes the 10 uA from the bias block. 230 units are always diode-connected, 230 always feed the output, and gain bit b moves a group of 2^b units from the output side (bit low) to the diode side (bit high). The output current is

    Iout = 10 uA x (230 + 511 - g) / (230 + g)

so the full scale, close to 1/Iout, follows (230 + g)/(741 - g). This curve is close to exponential, so a step of one code changes the full scale by about 0.4 % over the whole range. Every step of the code moves a net one unit from the output side to the diode side, so with matched units the DAC is monotonic. The steering switches are sized per unit so every group sees the same drop. Iout feeds a pMOS diode (1.2/0.3 um, the sources' length) that sets `vbp` for the ten starving sources (1:67), and `vbp` is held by 12 pF of MIM to vdd. The diode restores `vbp` only over tens of ns, so every kick that a firing cell or a switching wire gives it is still there at the next firing, and with 1.6 pF the kicks of the code lines made the delay follow the codes fired before (doc/failures/dtc-vbp-code-kicks.md). At 12 pF a change of the gain code settles in about 60 ns at the 799 MHz code and about 150 ns near code 384, a few reference periods, while the LMS moves the code by one step at a time.

At a carry into bit b the DAC swaps a group of 2^b units for the 2^b - 1 units of the lower groups, so the threshold mismatch of about 2^(b+1) units lands on a one-code step. The LMS dithers across one code and leaves a gain error of up to half that step, so the largest step under mismatch must stay within 1 % of the gain. The units run in weak inversion, where threshold mismatch costs most current, and their area is set by this limit. Units of 0.42/3 um stepped by up to 1.37 % (doc/failures/dtc-gain-dac-mismatch.md), and the 6.72/3 um units step by at most 0.73 %. Their gate area, about 15000 um^2 in all, sits on `ibias`.

## Schematic

cells/dtc.sch is the source of the circuit and is edited as it stands, in xschem or as text. `div` enters on the left and runs through the input buffer, the set pulse and the start latch, with the reset path from `fb` drawn under the latch beside the clear driver. The start delay and the ten cells in firing order follow along one signal row to the `fb` pin on the right. Each cell is drawn the same way: the starving source and fire switch above the row, the idle pull-down below it, the loads hanging from `x` (clear device, fixed capacitor, code switches with their capacitors, and the off switch of the fine and dummy cells), then its three inverters. `vbp` runs as a wire over the sources. The code and gain buffers sit below the start path, and the gain DAC to their right, with `ibias` entering on the left and `vbp` leaving on the right. The supplies, the clear, the buffered code bits and the gain bits reach their gates through labels. A short comment beside each device gives the reason for its size, once for the repeated cells at c7a and once for each column of buffers. `make build/xschem/dtc.spice` netlists it.

## Layout

layout/dtc.tcl draws the DTC in Magic from the kit's device procedures, with every size and spacing a named constant. `make build/layout/dtc.gds` runs it in batch (about 4 s of CPU) and `make layout` also draws doc/plots/layout.png from the GDS. The script has one set of drawing procedures in um on the 5 nm grid (rectangles, wires, vias and via stacks, tap strips, labels, and kit devices drawn once in their own cell and placed), and one namespace of constants and drawing steps for each part and for the top. The start part's channel tracks and the order of the wires between the start part and the chain are fixed tables, chosen so that no two nets share a track within 0.5 um and no wire to the start part crosses one to the chain. The block is 292.9 x 252.2 um (73 856 um^2). It holds three parts, each drawn as its own Magic cell and placed by the top cell `dtc`.

The script was rewritten into this form from one with a set of primitives for each part, a track assigner and a search for the start part's height. The GDS of the two scripts, built with `make build/layout/dtc.gds`, was compared with a KLayout XOR on every layer of the cells dtc, dtc_chain, dtc_start and dtc_dac: no layer differs and the labels match, and Magic's extraction and the merged netlist are the same to the byte. Every figure below and under Bench therefore holds for the present script, and `signoff run signoff/dtc.toml --only drc,lvs,pex,faults` passed again on it (1.6 CPU-minutes).

![DTC layout](plots/layout.png)

| Part | Size (um) | Contents |
|---|---|---|
| dtc_chain | 156.2 x 70.8 | the ten delay cells abutted in firing order, the fb driver, the code and fixed MIM units over the cells |
| dtc_start | 61.2 x 21.5 | input buffer, set pulse, latch, clear driver, start delay, reset path, code buffers |
| dtc_dac | 279.6 x 160.4 | gain buffers, the 971 DAC units in one common-centroid array, steering switches, Mdio and the vbp decoupling MIM, most of it over the unit array |

The chain lies along the top with the start part to its left, so `div` enters at the left edge and `fb` leaves at the right edge. From the chain's right end `fb` also runs down to a met2 track along the top of the DAC and back across the block to the reset path in the start part. cb0..cb7, clear, a vdd shield and vbp run as met2 tracks along the chain's bottom, in that order upwards, and each cell taps them. With `vbp` on top, only the risers of the nets that a cell uses cross it, and no code track runs beside it. The DAC lies under both and gives vbp at its top edge. gain0..gain8, ibias and the code inputs enter at the left edge. vss runs as a met4 ring and strap and vdd as a met5 ring and strap, and a ptap guard ring surrounds the block. The 22 ports are labelled on metal in the top cell.

In each delay cell the lanes from the tracks (in, cb0..cb4, clear, a vdd shield, vbp) run up the cell's left side, so no switching lane runs beside `vbp`. The transistors sit in two rows inside their own tap rings: the starving source, the fire switch and the inverters' pMOS in an n-well, and the idle pull-down, the 8 um clear device (two 4 um fingers) and the inverters' nMOS below them. Over the cell lie 42 places for MIM units, 7 across and 6 up. Every code unit is the same unit cell: one 1 x 1 um MIM unit over its own 0.84/0.15 um switch finger, a via stack straight down from the top plate to the finger through a hole in the met3 vss plate, and one met4 strap segment to its neighbour. A code bit's wiring therefore grows with its unit count, about 1.46 fF a unit on every coarse net and within 0.12 unit of its share on every fine bit, and met4 vss shields between the columns keep the code nets apart (at most 0.054 fF between any two). The first drawing did not do this and made bit 0 weigh about 2.3 LSB (doc/failures/dtc-layout-fine-code-wiring.md). The fine cell keeps each bit's units together. The eight fixed units of each cell join x directly, and shorted dummy units (both plates on vss) fill the spare places and ring the whole array.

The fb driver follows the dummy cell in a 4.8 um margin at the chain's right end. It has three fingers each of 4 um (pMOS) and 2 um (nMOS), because `fb` carries about 39 fF of wire across the block. With the 1.5/3 um driver that the first drawing fitted into a 3.3 um margin, the extracted `fb` rose in 297 ps at ss and the loop's sense flip-flop misread the sign (doc/failures/dtc-layout-fb-edge.md). The far gate bar of the fingers blocks a met1 strip to the rail, so the sources reach their rails through met2 buses and the drains join on a met2 bus to the output lane.

The DAC's units are two-finger islands (source, drain, source) of 6.72/3 um, 29 by 17 sites with a ring of shorted dummies. Each site and its point reflection about the centre belong to the same group, the 1-unit group sits at the centre and the 2-unit group and single fingers of the fixed groups around it, so every group's centroid is at the centre (the script prints each offset, all 0.000 um). Each row carries one met2 drain track per group, collected by met1 columns at the array's left edge where the steering switches sit, one lane for each gain bit. The decoupling capacitor has 8 units of 10 x 10 um beside the array and 50 more over the array's left half, whose kit cell joins its units only down each column, so a met4 bar takes the ten columns' top plates to `vbp` and a met3 band joins their bottom plates (doc/failures/dtc-layout-decap-columns.md).

| Extracted wiring (Magic, capacitance only) | fF |
|---|---|
| whole block, every wire (signoff's dtc.wiring_fF) | 8298 |
| each coded cell's x | 35.7 to 35.9 |
| x of the head and dummy cells | 33.1 |
| each coarse code net (32 units) | 46.6 |
| fine code nets, bits 0 and 4 | 1.41, 23.5 |
| clear | 90.9 |
| fb | 40.8 |
| vbp (the decoupling array's plates included) | 1642 |
| from the code nets to vbp, all eight | 1.3 |
| ibias | 2991 |

signoff's checks on signoff/dtc.toml pass: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match of all 256 devices and 22 ports, and the extraction (`signoff run signoff/dtc.toml --only drc,lvs,pex,faults` after `make build`, 1.5 CPU-minutes for the four). The planted slip tests/faults/dtc_coarse_unit.patch draws each coarse cell with 31 code units, and LVS catches it.

### Simulated netlist

Magic writes every drawn gate as a device, so the extraction holds 1870 transistor fingers where the schematic has 233 transistors, and the simulation time more than doubled (doc/failures/dtc-extracted-simulation-time.md). `make build/layout/dtc.spice` runs `signoff extract` and then tools/merge_fingers.py, which merges fingers that share gate, body and the pair of drain and source nets, at the same model, length and width, into one device with m and mult equal to the count, as the schematic writes them. The wiring capacitors pass through unchanged. signoff/dtc.toml names this file as the DTC's `extracted` netlist, and signoff checks that it matches the schematic and holds Magic's capacitance before it simulates it. signoff/dtc.toml takes it through a [vars] entry, which the make target empties to get Magic's own netlist first.

## Bench

`python3 benches/dtc.py` runs under signoff or with the SIGNOFF variables set, in one of three modes.

| Mode | Configuration and bench | Runs |
|---|---|---|
| full sweep (no option) | signoff/venfracsynth.toml, dtc; `make dtc` | full scale at gain 0, 64, 128, 192, 256 and both sides of every carry into bits 6 to 8 up to 256, the gain code for 1.25 ns, then every code 0 to 255 one per 50 MHz period and jumps 255 to 0 to 255 to 0 |
| `--inl` | signoff/dtc.toml, dtc (row dtc_inl) | the gain code for 799 MHz, then 17 codes in one transient, INL over all 256 codes from bit weights |
| `--gain-mismatch` | signoff/dtc.toml, dtc_gain (read by no row) | full scale at 63, 64, 65 and likewise around every carry into bits 6 to 8, 21 gain codes in one run; on the extraction the codes above 384 can lose their `fb` edge (see Limits) |

The bench drives `div` through 50 ohm and a kit inv_4, code and gain through kit inv_1 cells, takes ibias from the `bias` cell, and loads `fb` with 10 fF of MIM and two kit inv_2 inputs. The configuration of the drawn block (signoff/dtc.toml) gives a netlist that holds the dtc cell alone, so the bench includes build/xschem/bias.spice whenever the netlist it is given has no `bias` subcircuit. The decks run with trtol=1 and reltol=3e-4, which keeps the delays of codes 0 to 8 within 0.4 ps of a run at reltol=1e-4. The INL and gain decks use KLU. Every deck takes its operating point with a nodeset that puts the start latch in its reset state (q low, qb high), because from the latch's middle DC solution the first firing still moved the next two periods by 7 to 12 ps (doc/failures/dtc-latch-operating-point-residue.md). The decks write v(xdtc.q), so a netlist without that node fails the run, and the `--inl` and full-sweep modes fail when q starts above a tenth of vdd.

### Full scale and gain code

Each gain code is simulated from its own operating point for three reference periods at codes 0, 0 and 255, and the full scale is the delay at code 255 less the one at code 0 before it. The first period only brings the start latch into its reset state. `venfracsynth.dtc.gain_preset` searches for a target full scale. It starts from the unit-count shape fitted to the extraction's tt full scale at gain 0, 106 and 384, and corrects it by every code measured so far. It measures the code that this model predicts and its neighbour towards the target, two codes in one run, until two adjacent codes bracket the target, and returns the closer of the two. The loop and power benches and the model's characterisation run it after measuring gain codes 0, 192 and 384 first.

The `--inl` mode searches in two runs of the gain deck as a rule. Mismatch moves the 799 MHz code by up to about 25 codes. The first run measures the codes 12 either side of the model's guess, which at ss is moved up by 10 codes and at ff by 3, the extraction's codes without mismatch (tt 106, ss 116, ff 109). The unit-count shape scaled and offset through those two codes puts the crossing within about 0.2 of a code. When the predicted crossing lies within 0.3 of a code, the second run measures that code alone, and it is the answer when its full scale lies within 0.3 of a code from the target along the shape's slope; otherwise the neighbour towards the target is measured as well. Any other crossing has the two codes around it measured in the second run. `gain_preset` goes on from there with pairs should they not bracket the target. The bench prints the number of codes measured as `gain_codes_run`.

### INL from bit weights

The `--inl` mode takes codes 0, 1, 2, 4, 8, 16, 31, 32, 63, 64, 85, 127, 128, 170, 191, 192 and 255 in rising order, one per 50 MHz period, after one period at code 0. The delay of a code depends slightly on the codes fired just before it, and in a rising order each code follows one near it, as in the full sweep. A least-squares fit of the base delay and the eight bit weights to all 17 delays gives the delay of every other code as the sum of its bits' weights. The INL is the endpoint INL over all 256 codes of that table, with the measured delay in place of the weighted sum at each measured code.

Every measured code is also predicted from the fit to the other 16, and a code whose delay lies more than 0.5 LSB from that prediction fails the run. In the full sweeps each delay lies about 0.08 LSB rms off a least-squares fit of bit weights, mostly from the simulator's time step (doc/failures/dtc-timestep.md), which puts the largest of 17 such checks near 0.3 LSB without any fault, and the carries of bits 6 and 7 add up to 0.2 LSB of their own in the runs without mismatch. The checks therefore catch a bit that is off by half an LSB or more, but not the smaller non-additivity that both the full sweep and the fast bench see. A first tolerance of 0.3 LSB failed the ss run without mismatch and 10 of the 24 mismatch runs below (doc/failures/dtc-inl-check-tolerance.md).

The bench prints the preset gain and its full scale, the eight weights in ps, each check in LSB, the base delay, the LSB and full scale of the run, the signed worst INL and its code, and `inl_lsb`, its magnitude, which the row holds to 1 LSB. Both this mode and the full sweep also print `fb_pulse_ns` and `fb_pulse_widest_ns`, the narrowest and widest `fb` pulse (vdd/2 to vdd/2) of the run after its first period. A pulse still high at the end of the run or high for a whole period fails the measurement. `venfracsynth.dtc.characterise` makes the same measurement for the model's parameters, with the coarse grid of gain codes measured first so that the model also gets the gain curve.

### Gain DAC under mismatch

The `--gain-mismatch` mode prints the full scale at each of its 21 gain codes and the one-code step of every adjacent pair in percent of the gain, and fails when a step lies more than 1 % either way. Each sample also writes `gain_steps.json` in its run folder. `python3 benches/dtc.py --collect-gain-steps build/signoff/dtc.sim.dtc_gain` gathers them into venfracsynth/data/dtc_gain_steps.json, which the model's LMS run reads.

### CPU of the `--inl` mode

Most of a run goes into the INL transient (18 periods, about 8000 accepted steps and 41 000 Newton iterations on the extraction, two thirds of it in device evaluation) and the rest into the gain deck, 10 to 14 s of CPU a gain code plus 2 to 6 s to read the netlist each run. KLU halves the factoring time in both decks and leaves the full scale at codes 0 to 102 unchanged to 0.01 ps (0.7 ps at code 384). Tolerances looser than trtol=1 and reltol=3e-4 cost accuracy at once: trtol=2 moved single delays by up to 5.8 ps and reltol=1e-3 by up to 9.4 ps.

The table compares the bench before and after KLU, the latch nodeset and the two-run search, each pair run side by side on the same inputs outside signoff (signoff's tt, ss and ff headers of the extraction, with its sample headers, and its ngspice start-up file), on a machine with 5 to 8 of its 8 cores busy. At tt and ss sample 3 the pair's new run measured five gain codes, where the final search measures four (in brackets) and gave the same figures; the CPU row is the pair's.

| Extraction, 799 MHz | tt | tt sample 1 | tt sample 2 | ss sample 3 | ff sample 3 |
|---|---|---|---|---|---|
| gain code, before / after | 102 / 102 | 88 / 88 | 99 / 99 | 107 / 106 | 88 / 88 |
| full scale (ps) | 1248.13 / 1248.13 | 1251.64 / 1246.33 | 1247.70 / 1247.70 | 1248.88 / 1244.25 | 1247.94 / 1247.95 |
| worst INL (LSB) | 1.655 / 1.659 | 1.561 / 1.056 | 1.197 / 1.146 | 1.275 / 1.136 | 1.843 / 1.736 |
| largest check (LSB) | 0.683 / 0.684 | 0.974 / 0.490 | 0.471 / 0.544 | 0.421 / 0.466 | 0.727 / 0.613 |
| gain codes measured | 2 / 5 (4) | 7 / 5 | 4 / 5 | 5 / 5 (4) | 6 / 5 |
| CPU of the pair (s) | 244 / 265 | 394 / 257 | 297 / 254 | 313 / 244 | 400 / 298 |

Where the operating point before the change was sound, the gain code and full scale are unchanged and the worst INL moves by 0.004 to 0.11 LSB. Single delays move by up to 1.2 ps (0.24 LSB) and the checks by up to 0.27 LSB, the time-step scatter described above, which took tt sample 2 over the 0.5 LSB check. On tt sample 1, and at two of the gain codes of ss sample 3, the old operating point had the latch halfway, which the failure note gives. At ss sample 3 the target lay within 0.2 ps of the middle of codes 106 and 107, and the scatter of the full scale at 107 (1248.88 ps measured alone, 1249.21 ps after two other codes) chose the other one. At tt without mismatch the old search's first pair was the answer, because its model is fitted to exactly that run, and the new one measures two codes more. Over the five pairs the bench used 20 % less CPU, and 25 % less over the four mismatch samples, which are what CI runs. Repeated later with 3 to 4 cores busy, tt sample 2 took 306 against 269 s and ff sample 3 383 against 303 s, and a run of tt sample 2 on its own spent 48 and 72 s in its two gain runs and 139 s in the INL transient. CPU on this machine follows its load closely: the same INL deck took 54 s in one run and 134 s in another.

On this drawing the search above replaced the one that always measured a pair or three codes around the predicted crossing in its second run. The two were run side by side on the same inputs outside signoff (signoff's headers and start-up file, this extraction), with 5 to 8 of the machine's 8 cores busy.

| Extraction, 799 MHz | tt | tt sample 2 | tt sample 5 | ss sample 3 | ff sample 3 |
|---|---|---|---|---|---|
| gain code, both searches | 106 | 134 | 102 | 119 | 112 |
| worst INL, both (LSB) | 0.561 | 0.655 | 0.834 | 0.981 | 0.897 |
| gain codes measured, before / after | 5 / 3 | 5 / 4 | 4 / 4 | 3 / 4 | 5 / 4 |
| CPU (s), before / after | 56.6 / 48.7 | 63.2 / 55.0 | 53.5 / 53.5 | 45.0 / 48.1 | 67.5 / 61.7 |

Both searches found the same code and so the same INL in every pair, and the new one used 7 % less CPU over the five. A form that took the predicted code unmeasured and confirmed it by the INL transient's own full scale saved 24 to 28 % where the prediction held, but its check had to be as tight to find the closest code, and on tt sample 2 it then ran the INL transient twice (80 s). Under the load at which a run took 3.7 CPU-minutes, the bench would still take about 3.4.

### Fast bench against the full sweep

The full sweep on this drawing's extraction at tt (`python3 benches/dtc.py` by hand on signoff's tt header and start-up file, 640 s of CPU) found the same gain code, 106, and a full scale of 1247.6 ps. Its worst INL over all 256 measured codes is 0.77 LSB at code 188, against 0.56 LSB from the fast bench's 17 codes. The sweep's own 17 codes through the fast bench's fit give 0.63 LSB, with checks up to 0.84 LSB on the single fine codes, and the weighted table lies within 0.57 LSB of the swept delays. Where the checks fail, the fast bench therefore reads up to about 0.2 LSB low, which the check's 0.5 LSB is there to catch. The sweep's gain range (6.17 from gain 0 to 384), DNL (-0.57 LSB) and settling after a 255-code jump (1.05 ps) come from the same run.

## Results

### Extraction against schematic

The table compares the extraction with the schematic of the same circuit, without mismatch, at the 799 MHz gain code. Each column comes from one run of `signoff sim signoff/dtc.toml dtc --corner C --samples 0`, with `--schematic` for the schematic, and the full scales from the same gain deck run on their netlists at the codes given (outside signoff, on signoff's headers of those runs).

| Figure | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| gain code for 799 MHz | 106 | 195 | 116 | 184 | 109 | 231 |
| LSB (ps) | 4.892 | 4.894 | 4.902 | 4.896 | 4.899 | 4.903 |
| base delay (ns) | 3.459 | 2.402 | 4.276 | 3.002 | 2.898 | 1.967 |
| worst INL (LSB, code) | 0.56 (191) | 0.65 (227) | 0.73 (127) | 0.67 (128) | 0.37 (128) | 0.92 (28) |
| largest check (LSB) | 0.60 | 1.37 | 0.62 | 0.78 | 0.47 | 1.48 |
| bit 7 over 4 x bit 5 | 0.996 | 1.001 | 0.989 | 1.005 | 0.998 | 0.997 |
| full scale at gain 0 (ns) | 0.766 | 0.593 | 0.867 | 0.729 | 0.697 | 0.456 |
| full scale at gain 384 (ns) | 4.731 | 2.812 | 4.127 | 2.877 | 5.062 | 2.440 |
| gain range, 384 over 0 (511 over 0) | 6.17 | 4.74 (9.09) | 4.76 | 3.94 (7.48) | 7.26 | 5.35 (10.45) |
| `fb` pulse (ns) | 5.37 to 5.39 | 3.25 to 3.26 | 7.84 to 7.86 | 4.77 to 4.78 | 3.79 | 2.30 |
| power at 50 MHz (mW) | 0.810 | 0.494 | 0.924 | 0.561 | 0.746 | 0.446 |
| CPU a run (s) | 45 | 75 | 52 | 48 | 52 | 77 |

The extraction's loads are heavier than the schematic's. Each code unit carries about 1.46 fF of wiring over its 2.76 fF and each `x` about 36 fF, so the sources run harder for the same LSB, and the mirror (1:67) puts the extraction's 799 MHz code near 106 and leaves the schematic's near 200. The first cell no longer counts short (bit 7 at 0.989 to 0.998 times four times bit 5, against 0.989 to 0.995 before the head cell), and the delay no longer follows the codes fired before. Every run but the extraction at ff stops on its check, because the single fine codes lie below the weights of the others, by 0.5 to 0.6 LSB in the extraction and 0.8 to 1.5 LSB in the schematic, whose lighter `x` makes the start's charge from node a count for more (doc/failures/dtc-source-area-drain-charge.md). The INL figures are those printed before the failure. The CPU figures come from a machine with 5 to 9 simulations on its 8 cores.

The figures before this drawing (the first cell short, the fine codes off by up to 0.96 LSB, the worst INL 1.35, 1.66 and 1.96 LSB at ss, tt and ff without mismatch) are in signoff/attempts/dtc_inl.md. Under mismatch the row's figures come from CI (signoff/dtc.toml, 8 samples at each corner), and the record gives the runs made while drawing.

### Gain range in a reference period

The gain deck run on the extraction at ss, codes 0, 0, 255 and 0 at one gain code each, gave the times below from the `div` edge of the code-255 period to the fall of `fb` (`venfracsynth.dtc.sweep` with signoff's ss header, outside signoff). The first drawing's extraction is the netlist of the runs before the head cell.

| ss, code 255 | gain 320 | gain 352 | gain 384 | gain 416 |
|---|---|---|---|---|
| full scale (ns), this drawing | 3.05 | 3.54 | 4.13 | 4.62 |
| `fb` falls after `div` (ns), this drawing | 16.00 | 16.70 | 17.56 | 18.38 |
| full scale (ns), first drawing | 2.73 | 3.12 | 3.58 | 4.13 |
| `fb` falls after `div` (ns), first drawing | 15.43 | 16.04 | 16.76 | 17.60 |

At a given time of the fall the full scale is the same in both (4.13 ns at 17.6 ns), and at the 2.5 ns of 400 MHz `fb` falls about 15.2 ns after `div` (15.1 ns before), both read between the measured codes. The gain curve of the larger sources is steeper, so the head cell's delay costs no time at a given full scale, and up to gain 384 the drawing spans 4.8 (ss) to 7.3 (ff) to 1 of full scale where it spanned 4.0 to 4.9.

The subsections that follow record earlier states of the circuit, each named where it is given: the schematic before the clear devices were widened and the mirror raised, and the first drawing with its enlarged fb driver. The gain DAC's steps under mismatch include this drawing's.

### Gain DAC

| Figure | tt | ss | ff |
|---|---|---|---|
| full scale at gain 0 (ns) | 0.841 | 0.928 | 0.759 |
| full scale at gain 511 (ns) | 5.72 | 5.80 | 4.84 |
| gain range | 6.80 | 6.25 | 6.38 |

These come from a run of the gain deck on the schematic at gain 0 and 511 at each corner without mismatch, made before the gain deck gained its first period and before the mirror and the sources changed. Both 1.25 ns and 2.5 ns lie inside the range at every corner. The full sweep at tt, with three periods a gain code, gives 0.841 and 5.72 ns and a range of 6.80, and its one-code steps at the checked carries lie between 0.35 and 0.40 %.

| Mismatch, 8 samples, one-code step (% of gain) | tt | ss |
|---|---|---|
| units 0.42/3 um: largest step | +1.37 | +1.10 |
| units 0.42/3 um: smallest step | -0.85 | -0.63 |
| units 0.42/3 um: samples with a step over 1 % | 4 | 3 |
| units 6.72/3 um: largest step | +0.73 | +0.62 |
| units 6.72/3 um: smallest step | +0.08 | +0.14 |
| units 6.72/3 um: samples with a step over 1 % | 0 | 0 |
| CPU a sample, units 6.72/3 um (s) | 301 to 331 | 243 to 338 |
| extraction, this drawing: largest step | +1.00 (code 448) | +0.73 |
| extraction, this drawing: largest step up to code 385 | +0.83 | +0.73 |
| extraction, this drawing: smallest step | -0.77 (code 257) | +0.13 |
| extraction, this drawing: samples with a step over 1 % | 0 of 7 | 0 of 8 |
| extraction, this drawing: CPU a sample (s) | 104 to 113 | 96 to 115 |

The runs are `signoff sim signoff/dtc.toml dtc_gain --corner tt,ss --samples 8 -j 2`, one ngspice run of 21 gain codes a sample, on the schematic for the first six rows and with `-j 3` on this drawing's extraction for the last five. The first DAC was run with two periods a gain code and the present one with three. On the extraction, tt sample 1 stopped at a code above 384, where `fb` did not rise within the deck's window, so that corner has seven samples. The one step below zero, at code 257 of tt sample 6, lies inside the 1 % that the LMS can take. The steps of the extraction are in venfracsynth/data/dtc_gain_steps.json (`python3 benches/dtc.py --collect-gain-steps build/signoff/dtc.sim.dtc_gain`).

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

### Enlarged fb driver

The fb driver grew from 1.5/3 um to 12/6 um (see Layout). The edges below come from a deck outside the project, without mismatch: the DTC and the bias block at the 799 MHz gain code (the extraction's 102, 117 and 100 and the schematic's 194, 194 and 208 at tt, ss and ff) and code 128, three reference periods, with `fb` loaded by the phase detector and 15 fF as in the loop. Each figure is from the second `fb` edge.

| 10 to 90 % rise / fall of `fb` (ps) | tt | ss | ff |
|---|---|---|---|
| extraction, 1.5/3 um driver | 259 / 160 | 297 / 229 | 231 / 121 |
| extraction, 12/6 um driver | 79 / 69 | 95 / 93 | 67 / 56 |
| schematic, 1.5/3 um driver | 123 / 75 | 142 / 106 | 108 / 57 |
| schematic, 12/6 um driver | 46 / 43 | 57 / 57 | 38 / 35 |

In the extraction the larger driver shortened the delay from `div` to `fb` by 54 to 59 ps and the `fb` pulse by 46 to 88 ps (to 7.85 ns at ss and 3.79 ns at ff). In the schematic the delay fell by 11 to 14 ps and the pulse by 2 to 12 ps. The deck's supply current (the DTC, the bias block and the phase detector) rose by 1.3 to 2.8 uA. The loop bench's step runs on that drawing measured the same edges on every `fb` edge of their waveforms, 96 to 101 ps at ss and 67 to 74 ps at ff on the extraction, and 40 to 50 ps at ff on the schematic.

The fast bench was run once on the new extraction (`signoff sim signoff/dtc.toml dtc --corner tt --samples 0`, with benches/dtc.py as it stood before the changes under CPU of the `--inl` mode). The first column repeats the tt extraction column of the table under Extraction against schematic.

| Fast bench, tt, extraction | 1.5/3 um driver | 12/6 um driver |
|---|---|---|
| gain code for 799 MHz | 102 | 102 |
| LSB (ps) | 4.897 | 4.895 |
| base delay (ns) | 3.389 | 3.333 |
| worst INL (LSB, code) | 1.66 (192) | 1.51 (192) |
| largest check (LSB) | 0.68 | 0.61 (code 255) |
| `fb` pulse (ns) | 5.42 to 5.44 | 5.36 to 5.38 |
| power at 50 MHz (mW) | 0.718 | 0.723 |
| CPU (s) | 345 | 130 (164 for signoff sim) |

The gain code and LSB are unchanged. The worst INL fell by 0.15 LSB and the largest check by 0.07 LSB, of the size of the time-step scatter of single delays described under INL. The run still exits with a failure on its 0.5 LSB check (code 255 at +0.61 LSB), as the runs before it did. Its gain search needed two codes, against four to five rounds in the earlier run, so the CPU figures are not comparable.

### In the clock generator's benches

signoff/venfracsynth.toml gives the DTC its layout, schematic and extracted keys in a [[cell]] entry with `netlist = ""`, so every bench of the clock generator that holds the DTC (loop, loop_whole, model, power and the full sweep of the dtc bench) simulates build/layout/dtc.spice, the extraction with its fingers merged. Every other cell runs from its schematic. The top level keeps its estimated wire loads on `fb`, `div` and `idtc`, because they stand for the routes between the DTC's pins and the blocks around it, which no layout draws yet, while the extraction carries the DTC's own wiring up to its pins (39.4 fF on `fb`). The DTC's schematic holds no estimated wire loads of its own, so none were removed.

The runs below are `signoff sim signoff/venfracsynth.toml BENCH --corner C`, one corner at a time, each into its own folder (build/signoff/BENCH_C), on the extraction of the present drawing (head cell, shielded `vbp`, 40 x 2/0.3 um starving sources), with both loop decks running without device bypass (doc/loop.md, Results, has the whole loop table, and doc/model.md, Results, the model's). The machine ran 1 to 7 simulations on its 8 cores (load average 2 to 9).

| Loop bench, extraction | tt | ss | ff |
|---|---|---|---|
| preset band, vctrl (V), gain code | 13, 0.775, 106 | 15, 0.773, 116 | 9, 0.959, 109 |
| locked | 1 | 1 | 1 |
| settling run: settled error, spread over the last 32 cycles (ps) | +1.3, 23.7 | +1.8, 26.9 | +0.8, 30.9 |
| step run: count errors, slips | 0 in 56, 0 | 0 in 56, 0 | 0 in 56, 0 |
| step run: sense sign judged, wrong | 48, 0 | 51, 0 | 51, 0 |
| step run: output over the last 8 cycles, departure (% of the step, limit 10) | -8.1 | -6.9 | -8.0 |
| model_error_pct, limit 20 | 4.9 | 5.9 | 4.0 |
| `fb` rise on every edge of the step run (ps), pulse (ns) | 82 to 87, 5.38 | 97 to 102, 7.85 | 70 to 76, 3.79 |
| CPU (min), wall time (min) | 19.3, 12.2 | 15.6, 9.6 | 26.0, 18.2 |

| Model bench, extraction | tt | ss | ff |
|---|---|---|---|
| bandwidth over the 401 channels, lowest and highest (MHz) | 2.064, 2.177 | 2.379, 2.638 | 1.839, 1.875 |
| lowest phase margin (deg) | 60.7 | 58.9 | 58.4 |
| DTC INL in the model's table, lowest and highest (LSB, code) | -0.12 (192), +0.56 (191) | -0.50 (130), +0.73 (127) | -0.12 (192), +0.37 (128) |
| worst spur within 25 MHz at 799 MHz (dBc) | -47.9 at 0.501 MHz (DAC sample 3 of 7) | -49.9 at 0.998 MHz (DAC sample 5 of 8) | -47.9 at 0.501 MHz (nominal DAC) |
| LMS from ±10 % with ±60 ps: slowest convergence (cycles), largest final gain error (%), runs counted as not converged | 14 978, 0.027, 0 of 8 | 11 697, 0.125, 0 of 8 | 18 901, 0.081, 0 of 8 |
| 400.5 MHz and 799.5 MHz: gain code, final error (%) | 252, -0.06; 105, -0.13 | 273, -0.11; 115, -0.10 | 246, -0.11; 109, -0.06 |
| LMS balance against the endpoint gain, F = 0.98 and 0.30 (%) | +0.02, +0.07 | -0.04, +0.13 | -0.04, -0.07 |
| cal_fail at 400.5 and 799.5 MHz | 0, 0 | 0, 0 | 0, 0 |
| jitter estimate (ps rms) | 11.78 | not run | not run |
| CPU (min), wall time (min) | 8.0, 7.3 | 5.1, 3.6 | 6.8, 4.5 |

Every check of the loop bench held at every corner, so lock_typical and lock_corners hold on the extraction. The loop bench at ff first stopped on the settling deck's operating point, and now guesses the delay cells' outputs there (doc/failures/loop-ff-chain-operating-point.md). The spur, bandwidth and phase margin rows held at every corner and both jitter rows at tt, with the DTC's own jitter at 0.35 ps and its bias at 0.78 ps. The spur runs take the gain DAC's one-code steps under mismatch measured on this extraction (venfracsynth/data/dtc_gain_steps.json, Results, Gain DAC), and the nominal DAC at ff. The power bench at tt (`signoff sim signoff/venfracsynth.toml power --corner tt`) gave 3.812 mW in all, with 0.732 mW in the DTC at code 0 and gain code 106 (doc/power.md).

No LMS run raised cal_fail, and every run converged within the model bench's 0.5 % band. The extraction's INL near the codes after the residue's wrap lies within 0.3 LSB of its endpoint line, so the gain at which the sign-LMS's votes balance lies within 0.13 % of the endpoint gain, and each run ends within 0.08 % of its balance (doc/model.md, LMS against the DTC's INL).

On the earlier drawing (gain codes 102, 117 and 100) the loop locked at every corner with model_error_pct 4.6, 6.3 and 3.6 %, and the spur runs, with the schematic's gain DAC steps, gave -50.2, -47.1 and -52.3 dBc. Its INL bowed 1.1 to 1.8 LSB below the endpoint line at code 192, the balance at F = 0.98 and 0.30 lay 0.30 to 0.79 % above the endpoint gain, and the LMS runs at tt and ff ended 0.6 to 0.8 % off, outside the band (doc/failures/model-lms-extracted-inl.md). The power bench gave 3.729 mW with 0.645 mW in the DTC. Runs on that extraction with device bypass on in both loop decks, made while the machine ran 5 to 9 simulations, locked at ss but read `locked = 0` at ff, where the step run's last 8 cycles lay 10.6 % of the step below the new channel. The schematic with the same driver lay at 7.9 % under bypass, and the extraction at 6.5 % with bypass off, in 84.7 CPU-minutes against 71.5 with bypass (doc/failures/dtc-extracted-loop-ff-settled.md). Both loop decks have run without bypass since.

## Limits

The row dtc_inl (INL within 1 LSB over 8 samples at tt, ss and ff, on the extraction) is not met, and it stays on signoff/pending with its record in signoff/attempts/dtc_inl.md. Over the 24 mismatch samples of the drawing as it stands, the worst INL is 0.95, 0.98 and 1.06 LSB at tt, ss and ff, with one sample over 1 LSB at ff, but 15 of the 24 runs stop on the bench's 0.5 LSB check, nearly all because the single fine codes lie 0.5 to 0.9 LSB below the weights of the other codes, so signoff measures no value there. Without mismatch the drawing's systematic error is now small (0.56, 0.73 and 0.37 LSB). The head cell, the shielded `vbp` and its 12 pF of decoupling removed the first cell's shortfall and the drift of `vbp` with the codes fired, and the starving sources at four times the area halved the spread of the bit weights. The larger sources carry more charge on node a into `x` at each start, which is the likely cause of the fine codes' disagreement (doc/failures/dtc-source-area-drain-charge.md). The watching inverter still spreads its trip point by about 1.1 %. A larger one needs a cut switch that turns the fire path off during the clear at full gate drive (an nMOS on the `x` side with an inverted clear), which was not drawn (doc/failures/dtc-cut-switch-drive.md).

With the first drawing's extraction in the loop bench (`signoff sim signoff/venfracsynth.toml loop --corner C` with the DTC's layout key, before the mirror went to 1:71), both step runs failed their sense-sign check, because `fb` crossed the block behind a 1.5/3 um driver and rose in 297 ps at ss (doc/failures/dtc-layout-fb-edge.md). With the 12/6 um driver, and both loop decks without device bypass, the loop locks on the extraction at tt, ss and ff, and the spur row holds on the extraction's gain curve, INL and gain DAC steps with 15.9 dB or more to spare (Results, In the clock generator's benches). On the earlier drawing the model's LMS ended 0.6 to 0.8 % from the endpoint gain at tt and ff, outside the model bench's 0.5 % band, because the sign-LMS balanced there with that extraction's INL bow. On the present drawing every LMS run ends within 0.13 % of the endpoint gain, and the loop, model and power rows hold on the extraction at each of their corners.

The extraction's code-255 delay and `fb` pulse are measured only up to a gain code of about 384, where at ss `fb` falls 17.6 ns after `div`, and above it the gain deck lost its `fb` edge on one tt sample. The gain search and the model's gain curve therefore measure codes 0 to 384. 400 MHz needs a full scale of 2.5 ns, where `fb` falls about 15.2 ns after `div` at ss. Up to code 384 the drawing spans 4.8 (ss) to 7.3 (ff) to 1 of full scale, where the first drawing spanned 4.0 to 4.9, against the 5.2 to 1 that the design review asked for when the corners spread the 799 MHz code from 93 to 121; in this drawing that code lies between 106 and 116. At the crossings of the specification's ranges the extraction's full scale at gain code 0 is 1312 ps at slow_cold and 1456 ps at fast_high_rc, over the 1245 ps of 800 MHz, and a shift of the range that cures it raised the INL at ff (Crossings, DTC).

The `--inl` run's CPU is given under Bench (CPU of the `--inl` mode). The power is 0.81 mW at tt, 0.92 mW at ss and 0.75 mW at ff, within the 2 mW of the power row's headroom that the DTC may take. Random jitter has not been estimated for the DTC alone; the clock generator's estimate includes the DTC's cells (doc/jitter.md).
