# dtc_inl: delay cell sizes against the INL under mismatch

The row holds the DTC's INL within 1 LSB over all 256 codes at the 799 MHz gain code, for 8 mismatch samples at tt, ss and ff. The runs of the first three attempts are on the schematic, with the bench's `--inl` mode. Only device sizes inside the nine delay cells were changed, through the constants of the program that then wrote cells/dtc.sch, followed by `make netlists`. The rms error of a bit weight is the fitted weight divided by the run's LSB, less 2^b, taken rms over the 8 samples. Power is the DTC supply at 50 MHz as the bench prints it. CPU is the bench's own `cpu_s` on a machine running five to six ngspice runs on 8 cores.

## Starting point

Sizes: starving source Msrc 40 x 1/0.15 um, watching inverter Mo1 1/0.15 um (nMOS) and 0.42/0.15 um (pMOS). The mismatch figures come from the runs in the INL section of doc/dtc.md, made before the reset path was resized and with the first check tolerance, on the same seeds as the runs below. The base delay, power and `fb` pulse are from the runs without mismatch after the resize.

| Figure | tt | ss | ff |
|---|---|---|---|
| worst INL over 8 samples (LSB) | 1.88 | 1.41 | 2.11 |
| samples over 1 LSB | 2 | 2 | 4 |
| rms error of bit 5, 6, 7 weights (LSB) | 0.43, 0.56, 0.79 | 0.32, 0.44, 0.62 | 0.55, 0.73, 0.97 |
| gain code for 799 MHz | 78 to 115 | 77 to 108 | 99 to 143 |
| LSB (ps) | 4.886 to 4.901 | 4.886 to 4.900 | 4.884 to 4.897 |
| base delay, no mismatch (ns) | 2.262 | 2.750 | 1.933 |
| power, no mismatch (mW) | 0.669 | 0.889 | 0.434 |
| `fb_pulse_ns`, no mismatch | 3.50 | 6.62 | 2.18 |
| CPU a run (s) | 110 to 176, mean 154 | 157 to 204, mean 178 | 151 to 184, mean 165 |

## Attempt 1: watching inverter sixteen times larger

Change: Mo1 nMOS 4/0.6 um and pMOS 1.68/0.6 um in every cell, sixteen times the gate area at the same W/L, so the trip point's threshold spread falls fourfold. The source stays at 40 x 1/0.15 um. This attempt and the next one each change one of the two suspects alone.

Command: `signoff sim signoff/dtc.toml dtc --corner ff --samples 8 -j 4`

| Figure | ff |
|---|---|
| worst INL over 8 samples (LSB) | 1.43 (sample 1, code 157), others 0.61 to 0.82 |
| samples over 1 LSB | 1 |
| rms error of bit 5, 6, 7 weights (LSB) | 0.35, 0.44, 0.46 |
| largest check (LSB) | 0.34 |
| gain code for 799 MHz | 97 to 143 |
| LSB (ps) | 4.886 to 4.903 |
| base delay (ns) | 2.341 to 2.357 |
| power (mW) | 0.604 to 0.615 |
| `fb_pulse_ns` | 2.40 to 2.50 |
| CPU a run (s) | 203 to 281, mean 242 |

Result: unmet. The spread of the coarse weights fell by about a half, which puts the inverter at a little over half of the old variance, but one sample still exceeds 1 LSB. Base delay rose by 0.41 to 0.42 ns and power by 39 to 42 %. Attempt 3 gave nearly the same INL for half the gate load, so tt and ss were run for it instead. doc/failures/dtc-inl-watching-inverter-area.md has the cause.

## Attempt 2: starving source four times larger

Change: Msrc 40 x 2/0.3 um in every cell, four times the area at the same W/L, to halve its threshold spread. Mo1 back at 1/0.15 and 0.42/0.15 um.

Command: `signoff sim signoff/dtc.toml dtc --corner ff --samples 8 -j 4`

| Figure | ff |
|---|---|
| worst INL over 8 samples (LSB) | not measured |
| samples over 1 LSB | not measured, 8 of 8 runs failed |
| full scale on sample 1 (ns) | 2.26 at gain 0, 8.27 at gain 96 |
| CPU a run (s) | about 63 (the run's total user time over 8 runs) |

Result: failed. Every run stopped in the gain search with "target 1247 ps below the full scale at gain 0", because the 0.3 um source carries only a fraction of the current of the 0.15 um diode it mirrors. No INL, base delay, power or pulse width was printed. doc/failures/dtc-starving-source-length.md has the cause and the operating points that show why a longer source would not help without its diode.

## Attempt 3: watching inverter about eight times larger

Change: Mo1 nMOS 2/0.5 um and pMOS 1.2/0.5 um, 6.7 and 9.5 times the old gate areas. By the kit's mismatch formula and DC operating points of the inverter, its trip point then spreads by 3.3 to 3.4 mV (0.49 % of itself), against 0.36 % in attempt 1 and 1.1 to 1.2 % before, with half the gate load of attempt 1 (about 13 fF against 28 fF). With the source at 0.9 to 1.2 % and the capacitors at about 0.47 %, the two sizes were expected to give nearly the same INL. The source stays at 40 x 1/0.15 um.

Commands: `signoff sim signoff/dtc.toml dtc --corner ff --samples 8 -j 4`, then `signoff sim signoff/dtc.toml dtc --corner tt,ss --samples 8 -j 4`

| Figure | tt | ss | ff |
|---|---|---|---|
| worst INL over 8 samples (LSB) | 1.43 (sample 1, code 133), others 0.51 to 0.98 | 1.35 (sample 1, code 128), others 0.46 to 0.93 | 1.48 (sample 1, code 159), others 0.50 to 0.78 |
| samples over 1 LSB | 1 | 1 | 1 |
| rms error of bit 5, 6, 7 weights (LSB) | 0.33, 0.40, 0.60 | 0.32, 0.28, 0.45 | 0.37, 0.44, 0.49 |
| largest check (LSB) | 0.46 | 0.48 | 0.37 |
| gain code for 799 MHz | 75 to 114 | 77 to 109 | 92 to 136 |
| LSB (ps) | 4.887 to 4.902 | 4.889 to 4.908 | 4.883 to 4.899 |
| base delay (ns) | 2.601 to 2.621 | 3.157 to 3.183 | 2.238 to 2.252 |
| power (mW) | 0.934 to 0.981 | 1.135 to 1.159 | 0.547 to 0.555 |
| `fb_pulse_ns` | 4.08 to 4.55 | 7.56 to 7.74 | 2.31 to 2.41 |
| CPU a run (s) | 208 to 273, mean 244 | 210 to 242, mean 223 | 222 to 276, mean 236 |

Result: unmet at every corner, with one sample over 1 LSB at each. Against the starting point the worst INL fell by 0.06 to 0.63 LSB and the samples over 1 LSB from 2, 2 and 4 to 1, 1 and 1. The costs are large: power rose by 40 to 47 % at tt and 28 to 30 % at ss, where 1.14 to 1.16 mW exceeds the DTC's 1 mW, the base delay by 0.31 to 0.43 ns, and the widest `fb` pulse reached 5.03 ns at tt and 8.61 ns at ss. The ss runs also came within 0.02 LSB of the 0.5 LSB check tolerance. doc/failures/dtc-inl-long-watching-inverter.md has the cause.

Two runs without mismatch at ff, outside signoff, put the extra power in the clear. They ran the INL measurement of venfracsynth/dtc.py on the netlists before and after the change and repeated its last transient with the clear, two `x` nodes and the supply current written out. From the rise of the clear to the fall of `fb` took 0.60 ns instead of 0.41 ns, and the supply delivered 5.9 pJ instead of 4.0 pJ between the clear and the fall of `fb`, out of 7.5 pJ a period before the change at code 0.

## Sizes kept

No attempt met the row, and the one that improved it most for its cost (attempt 3) takes the DTC over its power budget at ss. The delay cells therefore keep Msrc 40 x 1/0.15 um and Mo1 1/0.15 and 0.42/0.15 um, and cells/dtc.sch is again identical to the file before these attempts.

The spread that remains with a matched inverter comes from the starving source (0.9 to 1.2 % of current, because it runs at a gm/Id of 3.8 to 4.9 per volt) and from the 32-unit MIM groups (about 0.47 % each, one mismatch draw per instance of `m=32`). Both are outside what the delay cell's sizes can change. The source can only match better at the same current with a longer diode Mdio beside the DAC and a lower W/L for more overdrive, and a larger inverter only pays if the clear also turns the fire switches off, so that a lower trip point does not hold every source against the clear devices for longer.

## On the drawn DTC

The row is judged on the extraction. The drawing and the circuit changes that it needed were each measured without mismatch by `signoff sim signoff/dtc.toml dtc --corner C --samples 0` on the extraction (the merged netlist of doc/dtc.md, Simulated netlist). CI's run of signoff/dtc.toml gives the 8 samples of the last one.

| Step | What changed | tt | ss | ff |
|---|---|---|---|---|
| first drawing | each cell's MIM array over its rows, one switch a bit | not simulated: bit 0 carries 5.5 fF of wiring for its 2.76 fF unit, so from the extracted capacitance the fine bits weigh about 38 LSB instead of 31 | | |
| unit cells, Mo1 of attempt 3 | every code unit its own switch finger and strap | 1.70 | 1.48 | 1.87 |
| today's Mo1, 2 um clear devices | sizes of the schematic | 1.79 (check 0.57) | 0.99 | 1.91 (check 0.85) |
| 8 um clear devices, 6/6 um clear driver, lighter x | doc/failures/dtc-clear-ripple.md, dtc-first-cell-clear-release.md | 1.55 (check 0.59) | 1.02 | 1.89 (check 0.91) |
| mirror 1:71 (Mdio 0.56 um) | gain code back near 100 | 1.66 (check 0.68) | 1.35 (check 0.61) | 1.96 (check 0.70) |

The figures are the worst INL in LSB; a check over 0.5 LSB makes the run fail, and the INL is then the figure it printed. The clear and its driver removed the schematic's first-cell error (bit 7 at 4.03 times bit 5 without mismatch), but in the extraction the first cell still counts about 1 % short (bit 7 at 0.988 to 0.995 times four times bit 5), and the fine bits are non-additive by up to 0.9 LSB. Both come from the wiring: the clear track and in0 load the first cell's start, and the fine cell's ramp carries 35 fF of fixed wiring that the schematic did not have.

Result: unmet. The row stays on signoff/pending with these figures. The next attempt would put a dummy cell before the first coded cell, as the dummy cell after the last one already does, and give the fine cell a fixed load that keeps its ramp as the schematic's.

## Attempts on the extraction

Every run below simulates the extraction of the drawn DTC (doc/dtc.md, Simulated netlist) after `make build`, with the bench's `--inl` mode through signoff/dtc.toml. Each attempt changes cells/dtc.sch and layout/dtc.tcl together, and `signoff run signoff/dtc.toml --only drc,lvs` gave zero DRC errors in Magic and KLayout and an LVS match for each. The runs without mismatch are `signoff sim signoff/dtc.toml dtc --corner C --samples 0`, and the mismatch runs `signoff sim signoff/dtc.toml dtc --corner tt,ss,ff --samples 8 -j 3`. A run whose check exceeds 0.5 LSB exits with a failure after printing its figures, and signoff counts it as giving no value. The rms error of a bit weight is the fitted weight divided by the run's LSB, less 2^b, taken rms over the 8 samples. CPU is the bench's own `cpu_s`, with three of these runs and the other work on the machine (load 5 to 9 on 8 cores).

### Attempt 1: the drawing's systematic error

Change: a dummy delay cell (`head`, drawn as the dummy cell after the last coded cell) fires ahead of c7a, so the first coded cell starts from a cell's output and long after the clear has let go. `vbp` moved to the top track of the chain behind a vdd shield track, a vdd shield lane runs between the clear lane and the `vbp` lane in each cell, and 50 MIM units of 10 x 10 um (10.4 pF) over the gain DAC's unit array raise the decoupling of `vbp` from 1.6 to 12 pF (doc/failures/dtc-vbp-code-kicks.md). The starving sources stay at 40 x 1/0.15 um and the diode at 0.56/0.15 um.

The fine cell's fixed load was left as drawn. Copies of the first extraction outside the project, with the wiring from the code nets to `vbp` moved to vss and the bench run by hand, made the fine bits additive and took the INL at ff from 1.84 to 0.57 LSB, where moving the clear's wiring alone changed nothing. The fine bits' disagreement came from the code lines' kicks on `vbp`, not from the fine cell's ramp.

| Without mismatch | tt | ss | ff |
|---|---|---|---|
| worst INL (LSB, code) | 0.43 (124) | 0.88 (127) | 0.25 (127) |
| largest check (LSB) | 0.50 | 0.48 | 0.32 |
| gain code, LSB (ps) | 102, 4.890 | 117, 4.882 | 100, 4.891 |
| base delay (ns), power (mW), `fb` pulse (ns) | 3.640, 0.785, 5.36 | 4.402, 0.904, 7.84 | 3.156, 0.715, 3.77 |

| 8 samples | tt | ss | ff |
|---|---|---|---|
| worst INL over 8 samples (LSB) | 1.78 | 1.81 | 1.82 |
| samples over 1 LSB | 5 | 4 | 7 |
| runs stopped on a check (largest check, LSB) | 4 (0.67) | 0 (0.50) | 1 (0.56) |
| rms error of bit 4, 5, 6, 7 weights (LSB) | 0.22, 0.50, 0.69, 0.79 | 0.23, 0.52, 0.61, 0.87 | 0.22, 0.62, 0.81, 1.07 |
| gain code for 799 MHz | 84 to 132 | 103 to 142 | 80 to 134 |
| LSB (ps) | 4.875 to 4.895 | 4.881 to 4.895 | 4.875 to 4.898 |
| base delay (ns) | 3.608 to 3.640 | 4.360 to 4.403 | 3.129 to 3.156 |
| power (mW) | 0.783 to 0.788 | 0.901 to 0.906 | 0.713 to 0.719 |
| `fb_pulse_ns` | 5.26 to 5.43 | 7.69 to 7.93 | 3.71 to 3.81 |
| CPU a run (s) | 61 to 100, mean 84 | 45 to 109, mean 74 | 72 to 100, mean 84 |

Result: unmet. Without mismatch the INL holds at every corner, with the tt run's largest check at 0.498 LSB, and under mismatch 16 of the 24 samples exceed 1 LSB, because the sources and watching inverters spread as before. The 24 runs took 12.1 minutes of wall time and 33 CPU-minutes. The bench's gain search changed while they ran (doc/dtc.md, Bench), so 11 of them found their code with the later search, which returns the same code.

### Attempt 2: starving source and diode four times larger

Change: every starving source 40 x 2/0.3 um, four times the area of 40 x 1/0.15 um at the same W/L, and the diode Mdio 1.2/0.3 um, at the sources' length and about the same W/L as before. The layout keeps four 10 um fingers a source and the diode's well and gate join were redrawn (doc/failures/dtc-layout-diode-notch.md). The diode went through 1.12 um (799 MHz code 119 at tt) and 1.04 um (132, the wrong way) to 1.2 um, which puts the code back near 102.

| Without mismatch | tt | ss | ff |
|---|---|---|---|
| worst INL (LSB, code) | 0.56 (191) | 0.73 (127) | 0.37 (128) |
| largest check (LSB) | 0.60, stops | 0.62, stops | 0.47 |
| gain code, LSB (ps) | 106, 4.892 | 116, 4.902 | 109, 4.899 |
| base delay (ns), power (mW), `fb` pulse (ns) | 3.459, 0.810, 5.37 | 4.276, 0.924, 7.84 | 2.898, 0.746, 3.79 |

| 8 samples | tt | ss | ff |
|---|---|---|---|
| worst INL over 8 samples (LSB) | 0.95 | 0.98 | 1.06 |
| samples over 1 LSB | 0 | 0 | 1 |
| runs stopped on a check (largest check, LSB) | 7 (0.91) | 5 (0.83) | 3 (0.76) |
| rms error of bit 4, 5, 6, 7 weights (LSB) | 0.15, 0.26, 0.28, 0.18 | 0.21, 0.31, 0.25, 0.37 | 0.17, 0.27, 0.47, 0.27 |
| gain code for 799 MHz | 96 to 134 | 107 to 140 | 97 to 140 |
| LSB (ps) | 4.881 to 4.901 | 4.885 to 4.904 | 4.880 to 4.902 |
| base delay (ns) | 3.438 to 3.472 | 4.243 to 4.291 | 2.878 to 2.906 |
| power (mW) | 0.807 to 0.815 | 0.920 to 0.930 | 0.743 to 0.747 |
| `fb_pulse_ns` | 5.29 to 5.45 | 7.75 to 7.95 | 3.73 to 3.84 |
| CPU a run (s) | 61 to 88, mean 70 | 55 to 121, mean 73 | 57 to 112, mean 80 |

Result: unmet. The bit weights spread about half as much as in attempt 1 and only one sample exceeds 1 LSB, at 1.06 LSB, but 15 of the 24 runs stop on the check, nearly all with the single fine codes 0.5 to 0.9 LSB below the other codes' weights. A weight fit that far off may also be off at the codes it did not measure. doc/failures/dtc-source-area-drain-charge.md gives the likely cause, the larger source's drain charge.

### Attempt 3: starving source twice as long at the same width

Change: every starving source 40 x 1/0.3 um and the diode 0.6/0.3 um (1:67), so node a keeps the charge of attempt 1 and the source twice its area. An earlier form of this attempt also put a cut switch, gated by the clear, between each source and its fire switch, with the watching inverter at 2/0.5 and 1.2/0.5 um. It starved the cells and was not run under mismatch (doc/failures/dtc-cut-switch-drive.md). The runs without mismatch below are the bench run by hand on signoff's tt, ss and ff headers, its ngspice start-up file and this extraction, outside signoff.

| Without mismatch | tt | ss | ff |
|---|---|---|---|
| worst INL (LSB, code) | 0.35 (125) | 0.90 (127) | 0.42 (148) |
| largest check (LSB) | 0.49 | 0.55, stops | 0.27 |
| gain code | 103 | 74 | 123 |
| base delay (ns), power (mW), `fb` pulse (ns) | 3.593, 0.786, 5.36 | 4.393, 0.909, 7.84 | 3.043, 0.723, 3.78 |

| 8 samples | tt | ss | ff |
|---|---|---|---|
| worst INL over 8 samples (LSB) | 1.55 | 1.28 | 2.19 |
| samples over 1 LSB | 3 | 3 | 3 |
| runs stopped on a check (largest check, LSB) | 3 (0.64) | 1 (0.51) | 0 (0.36) |
| rms error of bit 4, 5, 6, 7 weights (LSB) | 0.17, 0.31, 0.52, 0.66 | 0.14, 0.33, 0.40, 0.46 | 0.22, 0.44, 0.76, 0.91 |
| gain code for 799 MHz | 87 to 137 | 63 to 100 | 104 to 165 |
| LSB (ps) | 4.880 to 4.901 | 4.885 to 4.898 | 4.872 to 4.899 |
| base delay (ns) | 3.537 to 3.610 | 4.322 to 4.419 | 3.002 to 3.060 |
| power (mW) | 0.782 to 0.790 | 0.902 to 0.913 | 0.720 to 0.726 |
| `fb_pulse_ns` | 5.32 to 5.46 | 7.77 to 7.96 | 3.75 to 3.85 |
| CPU a run (s) | 40 to 62, mean 49 | 59 to 88, mean 74 | 48 to 109, mean 90 |

Result: unmet, and worse than attempt 2 at every corner. Four runs stopped on a check, against 15, but the longer source at the same width runs deeper in weak inversion, most of all at ff, and spreads nearly as much as the short one.

### Sizes kept

No attempt met the row. The drawing keeps attempt 2 (40 x 2/0.3 um sources, diode 1.2/0.3 um), whose worst INL over the 24 samples is 0.95, 0.98 and 1.06 LSB at tt, ss and ff, with 15 runs stopped on the fine codes' check. Its power stays under 1 mW at every corner, well within the 2 mW that the DTC may take. The watching inverter stays at 1/0.15 and 0.42/0.15 um, because a larger one needs the clear to turn the fire switches off and a switch that does so without starving the cell (an nMOS on the `x` side driven by an inverted clear) was not drawn. That switch with the larger inverter, and a fire path whose node a carries less charge into `x`, are what is left to try.

## The drawing of the second attempt in the merged design

The same drawing, after the bias block's redraw (the pump's current referred to the filter's resistor) joined the dtc bench's cells, in the whole sign-off run of signoff/dtc.toml (8 samples at tt, ss and ff): 16 of the 24 runs stopped on the bench's 0.5 LSB check of the fine codes, which lay 0.51 to 0.86 LSB off the weights of the others (code 128 at +0.58 LSB at one ff sample). The eight that finished gave 0.65 LSB at tt (one run), 1.23 at ss (one run) and 0.76 to 1.78 at ff (six runs). idtc itself stayed within 10.0 to 10.35 uA at the corners (doc/pump.md, Bias), so the move is most likely the mismatch draws, which follow the devices of the bench's netlist, the bias block's among them. This was not traced device by device.
