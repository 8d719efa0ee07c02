# monitor_error: the duty-cycle monitor's reading under mismatch

The row holds every reading of a 45, 50 and 55 % clock within 1 % of the clock's duty at `clk`, for 8 mismatch samples at tt, ss and ff (72 readings). Every run below is on the schematics. Figures are the largest error at each duty (%) with the number of readings over 1 % in brackets where known, and the CPU of a reading as the bench prints it, on a machine running six to eight ngspice runs on 8 cores.

## Attempt 1: capacitor DAC, two reference cycles

Change: the first monitor (leaves written by a program, since removed): an offset DAC of switched MIM units between the two nodes, a trim of 9 units for the slicer's threshold, the window bounded by the reference edges and the latch fired on the closing one.

Command: `signoff sim signoff/venfracsynth.toml monitor --corner C -j 3` for C in tt, ss, ff, with device bypass on in the deck.

| Corner | 45 % | 50 % | 55 % | readings over 1 % | CPU a reading (s) |
|---|---|---|---|---|---|
| tt | 0.99 | 1.25 | 1.00 | 1 of 24 | 61 to 102 |
| ss | 1.25 | 1.01 | 1.26 | 6 of 24 | 58 to 90 |
| ff | 1.49 | 1.25 | 1.24 | 7 of 23 | 90 to 131 |

One ff run stopped on its imon check. Missed: 14 of 71 readings over 1 %, and a reading took 58 to 131 s of CPU against the 40 s budgeted then.

## Attempt 2: current DAC from the integrators' mirror, one reference cycle

Change: the present leaves, drawn by hand: a current DAC of the integrators' own units steered onto node B or into vdd, 32 units always on its line and 64 fixed units on node A, a window opened and closed on clk rises with a falling-edge copy for the clk-high integrator, the latch fired one clk period after the window closes, one reference cycle a comparison. Bench clock from a sine generator through inv_2 and inv_8.

Command: `signoff sim signoff/venfracsynth.toml monitor --corner tt,ss,ff --samples 8 -j 2 --out build/signoff/monitor_row2`

| Corner | 45 % | 50 % | 55 % | CPU a reading (s) |
|---|---|---|---|---|
| tt | 1.02 (2) | 0.75 (0) | 1.50 (1) | 38 to 42 |
| ss | 1.76 (4) | 1.26 (1) | 1.26 (2) | 36 to 45 |
| ff | 2.49 (2) | 1.00 (0) | 1.25 (1) | 43 to 59 |

Missed: 13 of 72 readings over 1 %, worst 2.49 % at ff, 45 %, sample 7. The comparisons showed why the worst ones went wrong: the mirror's gate line was still 20 to 50 mV low in the first comparison (doc/failures/monitor-bias-settling.md), so the first window carried 30 to 65 % of the signal, and in sample 7 at ff the latch's offset of about 6 mV then kept the MSB at 45 %, which no later comparison undoes. The other misses follow the corner's offset from the slicer (doc/failures/monitor-phase-split.md), a gain of 1.08 to 1.10 at tt and ss and 0.96 at ff, and per-sample offsets of about 0.5 % (sigma) that the swap does not cancel.

## Attempt 3: bias settled before the first window, pulse clock

Change: the logic holds start high for three reference cycles after en (MON_SETTLE_CYCLES = 3), so the mirror's gate line is within a few millivolts when the first window opens; the bench's clock comes from a pulse source whose width sets the duty, so `clk` keeps its edges at every duty; the DAC's window pairs widened to 4/0.15 um.

Command: `signoff sim signoff/venfracsynth.toml monitor --corner tt,ss,ff --samples 8 -j 2 --out build/signoff/monitor_row3`

| Corner | 45 % | 50 % | 55 % | CPU a reading (s) |
|---|---|---|---|---|
| tt | 0.75 (0) | 0.50 (0) | 0.50 (0) | 45 to 50 |
| ss | 1.50 (3) | 0.75 (0) | 0.75 (0) | 41 to 45 |
| ff | 1.00 (0) | 0.50 (0) | 1.00 (0) | 50 to 55 |

Missed: 3 of 72 readings over 1 %, all at ss and 45 % (samples 4, 5 and 6 read 43.75, 43.50 and 43.75 %). Without mismatch the same corner read 44.25 % (44.24 % from the comparisons' zero crossings), an offset that the slicer's threshold and delays leave at ss (doc/failures/monitor-phase-split.md); quantization and each sample's uncancelled part add the rest. The row stays on signoff/pending with this run as its best figure.

## Attempt 4: DAC switches scaled with their bits, windows inside the idle half-period

Change: each DAC bit's switch and dump scaled with the bit's weight (0.42 x 2^b um), so every unit sits at the same drain voltage (doc/failures/monitor-dac-bit-weights.md); stronger ck and ckb gates, window NAND gates and crossbar window gates, so each window reaches its integrator within the idle half-period at ss (doc/failures/monitor-window-late-at-ss.md); the slicer's pull-up narrowed from 3.75 to 3.5 um, which centres the readings without mismatch over the corners. A servo on the slicer's threshold was tried on the front end alone and not built (doc/failures/monitor-threshold-servo.md).

Command: `signoff sim signoff/venfracsynth.toml monitor --corner tt,ss,ff --samples 8 -j 2` (out folder build/signoff/venfracsynth.sim.monitor), two runs at a time beside other designers' runs on the 8 cores.

| Corner | 45 % | 50 % | 55 % | CPU a reading (s) |
|---|---|---|---|---|
| tt | 0.75 (0) | 0.50 (0) | 1.00 (0) | 48 to 60 |
| ss | 0.50 (0) | 0.75 (0) | 0.75 (0) | 47 to 63 |
| ff | 0.75 (0) | 0.75 (0) | 1.00 (0) | 53 to 66 |

Met: no reading over 1 %, and the worst, 1.00 % at tt and ff with a 55 % clock (sample 7 at both), lies on the limit. Every error is a whole number of the DAC's quarter-percent codes, so the row has no margin below one code. The readings took 47 to 66 s of CPU on a loaded machine, against 41 to 55 s for attempt 3's leaves; the stronger gates add switching at 800 MHz.

### Attempt 4 in the merged design

The same leaves, after the bias block's redraw (the pump's current referred to the filter's resistor, doc/pump.md) joined them, in the whole sign-off run of signoff/venfracsynth.toml (monitor bench, 8 samples at tt, ss and ff): one reading of 72 over 1 %, 1.25 % at ff with a 55 % clock, sample 7. The worst at tt and ss was 1.00 %. The bias block feeds imon, and its redraw changes both imon and the devices that the mismatch samples draw over.

| Corner | 45 % | 50 % | 55 % |
|---|---|---|---|
| tt | 0.75 (0) | 0.75 (0) | 1.00 (0) |
| ss | 1.00 (0) | 0.75 (0) | 0.50 (0) |
| ff | 1.00 (0) | 1.00 (0) | 1.25 (1) |

Missed: 1 of 72 readings over 1 %. With four recorded attempts the row stays on signoff/pending with this figure. The analysis in doc/monitor.md (Limits) gives what is left: the slicer's offset over the corners, the DAC's quarter-percent code and the transient's scatter.
