# Crossings

The sign-off corners pair the slow devices with high R and C, 1.71 V and 125 °C, and the fast devices with low R and C, 1.89 V and -40 °C. The specification's ranges also allow the combinations between them. Each block's shortest bench is run once, outside signoff, at four of these crossings. Every figure below comes from the schematics (xschem netlists with junction areas and estimated wire loads) without mismatch, except the DTC's, which come from its extraction as in every signoff bench.

| Crossing | Process | Supply (V) | Temperature (°C) | R and C |
|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high |
| fast_hot | ff | 1.71 | 125 | low |
| slow_low_rc | ss | 1.71 | 125 | low |
| fast_high_rc | ff | 1.89 | -40 | high |

The two crossings of passives against transistors keep the supply and temperature of their transistor corner.

## Running the benches

tools/crossings.py writes a crossing's corner header in the form that signoff writes for a command bench: the kit's combined continuous parameter files for fet, res and cap, the model files, corners/<process>.spice with its specialized cells, the rescap pair, `.option seed=1`, `.temp` and `.param vdd`. For tt it writes the same bytes as signoff. Beside the header it writes a netlist that includes every library cell of signoff/venfracsynth.toml from build/xschem, or from the extraction where the configuration's cell entry names one (the DTC, build/layout/dtc.spice), signoff's .spiceinit, and the SIGNOFF_* variables with SPICE_USERINIT_DIR, and then runs the bench from the project's root.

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

The fast INL bench finds only the gain code for 799 MHz, so `dtc-range` measures the full scale at gain codes 0, 256, 384 and 511, each in its own run of benches/dtc_gain.sp (`dtc.fullscales`). A code whose delay at code 255 runs past the 20 ns reference period has no end edge, and the highest code that keeps one bounds the range. For each of 255/256 of 1.25 ns and of 2.5 ns it prints the spare inside the range, the smaller of the target over the full scale at gain code 0 and the full scale at the top code over the target, less one, and `margin_met` is 1 when both spares are at least 10 %. The divider ran at slow_cold and fast_hot earlier, with every count right (doc/divider.md).

## Results

Every run below was made once with `python3 tools/crossings.py run CROSSING BENCH`, one or two runs at a time on a shared machine. A dash marks a figure that its run did not give.

### Reference buffer and phase detector

These runs are of the phase detector with the second inverter of its reset delay at half width, with the bench starting every run with hold high and its solver at reltol = 1e-5 (Phase-frequency detector, sense flip-flop and reference buffer).

| Figure | slow_cold | fast_hot | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|---|---|
| Minimum up or dn pulse over the offsets (ps) | 261.3 to 265.2 | 199.4 to 206.6 | 284.4 to 293.4 | 153.1 to 154.3 | 150 to 300, design |
| Reset delay (ps) | 214.4 | 146.6 | 207.9 | 124.6 | |
| Gain of up minus dn against offset | 1.0028 | 1.0039 | 1.0035 | 1.0023 | |
| Worst departure from a line (ps) | 0.80 | 1.29 | 1.07 | 0.75 | |
| Offset where up and dn are equal (ps) | -3.18 | -2.56 | -1.18 | -2.55 | |
| Worst skew of an output against its complement (ps) | 8.98 | 2.62 | 5.84 | 4.37 | |
| up or dn pulses while hold is high | 0 | 0 | 0 | 0 | 0 |
| Decision point at trim 128 less the equal-pulse offset (ps) | 1.23 | 5.07 | 5.68 | -0.07 | |
| Trim range about code 128, smaller side (ps) | 153.9 | 122.3 | 177.9 | 101.4 | 80 min, design |
| Largest trim step (ps) | 1.29 | 0.98 | 1.52 | 0.81 | 2, design |
| Slowest latch decision seen (ps) | 347.2 | 273.8 | 486.9 | 101.2 | |
| ref pin to sign, median (ps) | 1083 | 807 | 1251 | 648 | |
| refbuf and pfd power at 50 MHz (uW) | 9.9, 139.4 | 11.6, 169.9 | 10.4, 146.8 | 12.8, 182.4 | |
| Wall time of the run on one thread (s) | 182 | 163 | 173 | 198 | |

The minimum pulse holds its window at every crossing, with 3.1 ps to spare at ff with high R and C and 6.6 ps at ss with low R and C. Before the change the bench gave 147.0 to 148.4 ps at fast_high_rc (failure note "PFD: minimum pulse under 150 ps with ff devices and high R and C"). The bench now runs through at slow_cold without an `.ic` on the flip-flops (failure note "PFD bench: first cycle lost at the slow and cold crossing"). The largest sense clock to sign delay seen at slow_cold was 2142 ps, in a search cycle next to the decision point, against 10 ns before the logic captures sign on the falling reference edge.

### Pump, bias and filter path

These runs are of the bias with the pump's current referred to six units of the filter's resistor (Charge pump, loop filter and bias, section Bias). The pfd_pump and pump_dc rows come from `python3 tools/crossings.py run CROSSING pfd_pump` and `pump_dc`, without mismatch.

| Figure | slow_cold | fast_hot | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|---|---|
| Bias current into the pump (uA) | 8.81 | 10.64 | 10.81 | 9.60 | |
| idtc, from the beta multiplier (uA) | 6.65 | 16.00 | 17.06 | 6.58 | |
| Icp at code 0, mid-window, from the charge (uA) | 23.5 | 27.9 | 28.9 | 24.8 | |
| Static phase error, worst of three vctrl points (ps) | 13.0 | 7.9 | 13.2 | 6.7 | 60 max |
| Reset pulse into the pump (ps) | 270.2 | 211.2 | 297.1 | 161.0 | |
| up or dn pulses while hold is high | 0 | 0 | 0 | 0 | 0 |
| Time to 90% of the settled pump current after the supply ramp (us) | 0.84 | 0.70 | 0.73 | 0.74 | |
| Pump power mid-window, bias power (uW) | 204.4, 101.9 | 249.8, 190.2 | 251.7, 198.7 | 247.5, 118.9 | |
| Source at vdd - 0.5 V against mid-window, worst code (%) | -0.07 | -0.54 | -1.52 | -0.06 | |
| Sink at 0.5 V against mid-window, worst code (%) | -0.05 | -0.37 | -0.14 | -0.08 | |
| Dump minus vctrl at code 0, at 0.5 V, mid and vdd - 0.5 V (mV) | -0.33, -0.41, -1.15 | -0.08, -0.47, -0.88 | -0.20, -0.60, -1.25 | -0.09, -0.26, -0.62 | |

The pump's bias current now runs from 8.81 to 10.81 uA here, against 6.59 to 17.11 uA when it came from the beta multiplier, and the static phase error holds at every crossing. The headroom figures are those of the pump_dc bench, worst over the eight codes. Run through the same bench with the former bias, the source at vdd - 0.5 V had been 4.1% low at fast_hot and 12.2% low at slow_low_rc, where the pump ran at 40 to 43 uA at code 0, and the dump offset had reached -1.92 mV at slow_cold.

The loop's gain at each crossing comes from `python3 tools/crossings.py run CROSSING loop`, which measures the band table, the pump's slope within 40 ps at code 2 and the filter with the model's own parameter code (venfracsynth/params.py) and then runs the model's sweep over the 401 channels. It leaves out the DTC and the sense flip-flop, which take no part in the loop gain: the model bench's parameter stage characterises both and stops where the DTC's full scale is out of reach, as at slow_cold and fast_high_rc (failure note "DTC: full scale out of reach at three crossings"), and it keeps trim steps for tt, ss and ff alone. The earlier slow_low_rc figures (3.09 to 3.53 MHz) came from a run of the parameter code outside this tool, which no committed command reproduces.

| Figure | slow_cold | fast_hot | slow_low_rc | fast_high_rc | Limit |
|---|---|---|---|---|---|
| Icp at code 2 within 40 ps (uA) | 46.82 | 56.28 | 57.58 | 49.92 | |
| R (kohm), C1 (pF) | 15.37, 39.28 | 12.76, 30.96 | 12.57, 30.95 | 15.62, 39.28 | |
| Icp times R (V) | 0.720 | 0.718 | 0.724 | 0.779 | |
| Bandwidth over the 401 channels, lowest and highest (MHz) | 2.015 (776 MHz), 2.431 (403 MHz) | 1.904 (800 MHz), 2.138 (400 MHz) | 1.569 (800 MHz), 2.048 (430 MHz) | 2.511 (407 MHz), 2.655 (781 MHz) | 1 to 3 |
| Lowest phase margin (deg) | 60.0 (403 MHz) | 59.4 (800 MHz) | 57.9 (800 MHz) | 59.2 (781 MHz) | 50 min |
| Channels with vctrl outside the window | 0 | 0 | 0 | 0 | |
| CPU of the run on one thread (s) | 251 | 234 | 222 | 253 | |

These runs are of the present ring and bias (the sign-off run's commit bcc3bd9), made one at a time at low priority beside a sign-off run. Icp times R lies 4.5 to 5.3 % under its tt value (0.758 V from the model bench at tt) at the three crossings at 1.71 V, where the supply alone gives 5 %, and 2.8 % above it at fast_high_rc, at 1.89 V. Before the pump's change the model's parameters at slow_low_rc gave Icp times R of 1.148 V and 3.09 to 3.53 MHz. Every channel's vctrl now lies inside the control window at every crossing; on the ring before its re-centring 77 channels at slow_cold and 9 at fast_hot did not. The bandwidth spreads from 1.57 to 2.66 MHz over the crossings, and the phase margin stays at 57.9 degrees or more.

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

These runs are of the drawn DTC as it stands, from its extraction, with `python3 tools/crossings.py run CROSSING dtc_range`. The tt, ss and ff columns were run by a helper outside the repository that adds signoff's three corners to the tool's table of crossings and calls its `run`, so their headers have the tool's form.

| Full scale (ps) at gain code | slow_cold | fast_hot | slow_low_rc | fast_high_rc | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| 0 | 1312.5 | 489.9 | 579.5 | 1456.0 | 767.0 | 869.0 | 698.0 |
| 256 | 5141.1 | 1159.0 | 1057.5 | 5844.6 | 2526.3 | 2286.6 | 2597.1 |
| 384 | no end edge | 2063.5 | 1852.4 | no end edge | 4730.7 | 4135.2 | 5062.2 |
| 511 | no end edge | 4068.1 | 3683.1 | no end edge | no end edge | no end edge | no end edge |
| Spare at 1.25 ns (%), 10 min | -5.1 | 154.2 | 114.8 | -14.5 | 62.3 | 43.3 | 78.4 |
| Spare at 2.5 ns (%), 10 min | 89.7 | 63.4 | 47.9 | 71.0 | 90.0 | 66.1 | 103.3 |
| CPU of the run (s) | 36 | 34 | 25 | 29 | 28 | 25 | 31 |

At slow_cold and fast_high_rc the full scale at gain code 0 lies above 1245 ps, so the DTC cannot reach the 800 MHz period there. Both crossings have high R and C, where the bias current falls to 6.6 uA and the gain DAC's current with it (failure note "Bias: current spread at the crossings takes the loop bandwidth over 3 MHz"). The 400 MHz period lies inside the range with 48 % or more to spare everywhere, at the two cold crossings below gain code 256. The INL bench's gain search cannot find 1247 ps at those two crossings, because it lies below the full scale at gain code 0, so the bench was not run there.

The INL bench ran on the extraction at the two crossings where 1247 ps lies inside the range, with `python3 tools/crossings.py run CROSSING dtc_inl`. Both runs stop on the bench's 0.5 LSB check of the single fine codes, as the runs at tt and ss do (doc/dtc.md, Limits), so the INL is the figure printed before the failure.

| Figure | fast_hot | slow_low_rc |
|---|---|---|
| Gain code for 799 MHz, gain codes measured | 273, 8 | 296, 10 |
| Worst INL over the 17 codes (LSB), code | 0.264, 191 | 0.721, 127 |
| Largest check (LSB) | -0.666 (codes 1, 4, 16) | -0.605 (code 255) |
| fb pulse (ns), DTC power (mW) | 5.75, 0.702 | 7.80, 0.775 |
| CPU of the run (s) | 95 | 103 |

The DTC's schematic, run the same way before the tool took the extraction, gave 380 to 1019 ps at gain code 0 over the same seven conditions and 2316 ps at gain code 511 at fast_hot and slow_low_rc, so on the schematic the miss is at the top, at 400 MHz. The extraction's wiring loads every cell more and moves the miss to the bottom.

A range with 10 % to spare at every crossing and corner was found on the extraction by moving the whole range to shorter full scales by about 1.3, with the vbp diode at 0.88/0.3 um in place of 1.2/0.3 um (14.6 % at 1.25 ns at fast_high_rc, 15.4 % at 2.5 ns at slow_low_rc), or with 166 fixed diode units in the DAC in place of 230. Each raised the worst INL without mismatch at ff on the extraction from 0.375 to between 0.43 and 0.45 LSB, and the diode change also raised it at ss from 0.73 to 0.75 LSB, so neither is drawn. The runs are in the failure note "DTC: full scale out of reach at three crossings" and in the attempts record of crossing_dtc_range.

## Misses

Each miss below stands on signoff/pending under a key of its own.

| Block | Crossing | Figure | Reason | Pending key |
|---|---|---|---|---|
| DTC | slow_cold, fast_high_rc | full scale at gain code 0 of 1312 and 1456 ps, over 1245 ps | failure note "DTC: full scale out of reach at three crossings" | crossing_dtc_range |
| DTC | slow_cold, fast_high_rc | INL not measured | the fast INL bench's gain search stops | crossing_dtc_range |
