# Crossings

The sign-off corners pair the slow devices with high R and C, 1.71 V and 125 °C, and the fast devices with low R and C, 1.89 V and -40 °C. The specification's ranges also allow the combinations between them. Each block's shortest bench is run once, outside signoff, at four of these crossings. Every figure below comes from the schematics (xschem netlists with junction areas and estimated wire loads) without mismatch.

| Crossing | Process | Supply (V) | Temperature (°C) | R and C |
|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high |
| fast_hot | ff | 1.71 | 125 | low |
| slow_low_rc | ss | 1.71 | 125 | low |
| fast_high_rc | ff | 1.89 | -40 | high |

The two crossings of passives against transistors keep the supply and temperature of their transistor corner.

## Running the benches

tools/crossings.py writes a crossing's corner header in the form that signoff writes for a command bench: the kit's combined continuous parameter files for fet, res and cap, the model files, corners/<process>.spice with its specialized cells, the rescap pair, `.option seed=1`, `.temp` and `.param vdd`. For tt it writes the same bytes as signoff. Beside the header it writes a netlist that includes every library cell of signoff/venfracsynth.toml from build/xschem, signoff's .spiceinit, and the SIGNOFF_* variables with SPICE_USERINIT_DIR, and then runs the bench from the project's root.

| Command | What it does |
|---|---|
| `make crossings` | every bench at its crossings, one run at a time, under build/crossings/CROSSING/BENCH |
| `python3 tools/crossings.py run CROSSING BENCH` | one bench at one crossing, with its output in run.log |
| `python3 tools/crossings.py header CROSSING` | prints the header |

| Bench | Blocks | Command | Crossings |
|---|---|---|---|
| pfd | refbuf, pfd | benches/pfd.py | all four |
| pfd_pump | bias, pfd, pump | benches/pfd_pump.py | all four |
| osc | ring, combiner | benches/osc.py | all four |
| duty | ring, combiner | benches/duty.py | all four |
| divider | prescaler, counters | benches/divider.py | slow_low_rc, fast_high_rc |
| dtc_range | bias, dtc | tools/crossings.py dtc-range | all four |
| dtc_inl | bias, dtc | benches/dtc.py --inl | all four |

The fast INL bench finds only the gain code for 799 MHz, so `dtc-range` measures the full scale at gain codes 0 and 511 in one run of benches/dtc_gain.sp (`dtc.fullscales`) and prints whether 255/256 of 1.25 ns and of 2.5 ns lies between them. The divider ran at slow_cold and fast_hot earlier, with every count right (doc/divider.md).

## Results

Every run below was made once with `python3 tools/crossings.py run CROSSING BENCH`, one or two runs at a time on a shared machine. A dash marks a figure that its run did not give.

### Reference buffer and phase detector

The slow_cold column comes from a copy of benches/pfd.py that starts both phase-detector flip-flops in their reset state by `.ic`, because the bench as committed stopped in its first cycle there (doc/failures/pfd-crossing-start-state.md).

| Figure | slow_cold (copy) | fast_hot | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|---|---|
| Minimum up or dn pulse over the offsets (ps) | 246.7 to 251.2 | 196.0 to 202.9 | 276.8 to 285.9 | 147.0 to 148.4 | 150 to 300, design |
| Reset delay (ps) | 200.4 | 143.3 | 200.5 | 118.8 | |
| Gain of up minus dn against offset | 1.0032 | 1.0042 | 1.0038 | 1.0028 | |
| Worst departure from a line (ps) | 0.87 | 1.41 | 1.26 | 0.84 | |
| Offset where up and dn are equal (ps) | -3.21 | -2.54 | -1.21 | -2.53 | |
| Worst skew of an output against its complement (ps) | 9.02 | 2.59 | 5.88 | 4.41 | |
| up or dn pulses while hold is high | 0 | 0 | 0 | 0 | 0 |
| Decision point at trim 128 less the equal-pulse offset (ps) | 1.39 | 5.18 | 5.69 | -0.21 | |
| Trim range about code 128, smaller side (ps) | 153.7 | 122.7 | 178.0 | 100.9 | 80 min, design |
| Largest trim step (ps) | 1.38 | 0.99 | 1.47 | 0.82 | 2, design |
| Slowest latch decision seen (ps) | 364.9 | 207.1 | 460.3 | 103.1 | |
| ref pin to sign, median (ps) | 1109 | 849 | 1257 | 678 | |
| refbuf and pfd power at 50 MHz (uW) | 9.9, 139.3 | 11.6, 170.5 | 10.4, 147.2 | 12.8, 183.4 | |

The minimum pulse at fast_high_rc lies 3 ps under its design floor (doc/failures/pfd-crossing-min-pulse.md). The largest sense clock to sign delay seen at slow_cold was 2564 ps, in a search cycle next to the decision point, against 10 ns before the logic captures sign on the falling reference edge.

### Pump, bias and filter path

| Figure | slow_cold | fast_hot | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|---|---|
| Bias current into the pump (uA) | 6.66 | 16.04 | 17.11 | 6.59 | |
| Icp at code 0, mid-window (uA) | 17.7 | 42.2 | 45.6 | 17.1 | |
| Static phase error, worst of three vctrl points (ps) | 14.5 | 8.1 | 16.5 | 8.2 | 60 max |
| Reset pulse into the pump (ps) | 256.3 | 207.6 | 289.4 | 155.1 | |
| up or dn pulses while hold is high | 0 | 0 | 0 | 0 | 0 |
| Pump power mid-window, bias power (uW) | 156.9, 60.1 | 368.7, 141.5 | 390.3, 150.0 | 173.8, 69.0 | |

The static phase error holds at every crossing. The bench's start-up figure, the first rise of the pump's bias current through 9 uA, came 0.68 to 0.78 us after the supply started at every crossing. Where the current settles under 9 uA (slow_cold, fast_high_rc) that rise is the start-up kick: a rerun of the bench's start-up deck at slow_cold that also wrote the current showed a 14.4 uA peak at 0.78 us and the settled 6.66 uA from 1.2 us. The bias current, 10.0 to 10.35 uA over the corners, spreads from 6.59 to 17.11 uA here, and Icp with it (doc/failures/bias-crossing-current.md). With the model's parameters measured at slow_low_rc, the model puts the loop bandwidth at 3.09 to 3.53 MHz over the channels, above the specification's 3 MHz.

### Ring and combiner

These runs are of the ring with lvt switches, the bias chain four times wider and 12 base current units (doc/ring.md), made with `python3 tools/crossings.py run CROSSING osc` and `duty`, two runs at a time.

| Figure | slow_cold | fast_hot | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|---|---|
| Lowest band, bottom of the window (MHz) | 176.11 | 360.10 | 347.59 | 185.71 | 400 max (380, design) |
| Highest band, top of the window (MHz) | 887.30 | 1205.37 | 1025.99 | 1066.24 | 800 min (840, design) |
| Worst overlap of adjacent bands (%) | 7.56 | 7.29 | 6.22 | 11.53 | 5 min |
| Kvco/f over the 16 bands (per volt) | 0.235 to 0.280 | 0.183 to 0.241 | 0.146 to 0.232 | 0.257 to 0.276 | 0.20 to 0.25, design |
| Output duty cycle at 800 MHz, duty bench (%) | 48.86 | 50.19 | 50.58 | 48.98 | 46 to 54 |
| Ring and combiner power near 800 MHz (mW) | 3.12 | 4.29 | 3.95 | 4.70 | |
| CPU of the osc run (s) | 155 | 115 | 109 | 179 | |

The range holds at every crossing with 5 % or more to spare on the design review's figures. The ring before these changes ended at 723.1 MHz at slow_cold and started at 408.8 MHz at fast_hot. The cold crossing was slow because the pMOS switches' threshold nearly doubles from 125 to -40 °C, and the hot one fast at the bottom because the MIM bank loses about a quarter of its capacitance with low C (doc/failures/ring-crossing-range.md). Kvco/f leaves the design's 0.20 to 0.25 per volt at three crossings: it falls to 0.146 in band 15 at slow_low_rc, where the top bands' current is largest and the stage's frequency grows more slowly than its current, and reaches 0.280 in band 0 at slow_cold. The model's bandwidth was not run at the crossings.

### Divider

| Figure | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|
| Count errors at 800 MHz (11 cycles), at 200 MHz | 0, 0 | 0, 0 | 0 |
| Highest passing clock of the sweep (MHz) | 2000 | 2500 | 1.2 times the fastest band: 1266, 1244 |
| clk to div delay, spread over the ratios (ps) | 424.7, 0.85 | 227.0, 0.48 | |
| Power at 800 MHz, N = 16 (mW) | 0.127 | 0.146 | |

### DTC

These runs are of the DTC with the gain DAC's units at 6.72/3 um (commit 41312d0), before fb's pulse was lengthened.

| Figure | slow_cold | fast_hot | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|---|---|
| Full scale at gain code 0 (ps) | no end edge | 474.7 | 562.7 | no end edge | 1245 max |
| Full scale at gain code 511 (ps) | - | 2283.2 | 2798.4 | - | 2490 min |
| Gain range | - | 4.81 | 4.97 | - | 5.2, design |
| Gain code and INL over all 256 codes at 799 MHz (LSB) | - | 128, 0.529 | 134, 0.371 | - | 1 max |
| DTC power in the INL run (mW) | - | 0.468 | 0.747 | - | |
| CPU of the INL run (s) | - | 172 | 213 | - | |

At slow_cold and fast_high_rc the range run found a start edge with no end edge within the period, and the INL bench's gain search stopped because 1247 ps lies below the full scale at gain code 0 (doc/failures/dtc-crossing-range.md). Both crossings that fail have high R and C, where the bias current falls to 6.6 uA, and the gain DAC's current with it (doc/failures/bias-crossing-current.md). The ring and DAC changes since the first crossing runs left these figures within 3 % of those runs.

## Misses

Each miss below stands on signoff/pending under a key of its own.

| Block | Crossing | Figure | Reason | Pending key |
|---|---|---|---|---|
| bias, pump | slow_low_rc | model bandwidth 3.09 to 3.53 MHz, over 3 MHz | doc/failures/bias-crossing-current.md | crossing_bias_bandwidth |
| DTC | slow_cold, fast_high_rc | full scale at gain code 0 over 1245 ps, no end edge at the top codes | doc/failures/dtc-crossing-range.md | crossing_dtc_range |
| DTC | fast_hot | full scale at gain code 511 under 2490 ps | doc/failures/dtc-crossing-range.md | crossing_dtc_range |
| DTC | slow_cold, fast_high_rc | INL not measured | the fast INL bench's gain search stops | crossing_dtc_range |
| pfd | fast_high_rc | minimum pulse 147.0 ps, under the 150 ps design floor | doc/failures/pfd-crossing-min-pulse.md | crossing_pfd_min_pulse |
| pfd bench | slow_cold | the bench as committed stops in its first cycle | doc/failures/pfd-crossing-start-state.md | crossing_pfd_bench_start |
