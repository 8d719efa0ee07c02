# Duty-cycle monitor

The monitor measures the duty cycle of `clk_out` for the chip's self-test. Two integrators, each a 1 pF MIM capacitor reset to vdd and discharged by its own 10 uA source from the integrators' mirror, share the clock: with swap low, integrator A takes its source's current while `clk` is high and integrator B while it is low, and each source runs into vdd otherwise. An offset DAC of the same mirror's units feeds k units of 1 % of a source into B over the window, and node A takes the matching fixed units, so the two nodes balance at a duty of 34 % + 0.5 % x k. A StrongARM latch then reports which node has fallen further. The logic (monitor_search in rtl/) searches the six DAC bits with swap low (c1) and again with swap high (c2), and reads mon_code = c1 - c2 + 64, duty = 34 % + 0.25 % x mon_code (doc/logic.md, Monitor search). swap exchanges the clock phases at the integrators, so the offsets of the sources, the capacitors, the DAC and the latch cancel to first order.

The DAC step and the signal are both shares of one mirror's current over one window, so the step holds at every clock frequency. The monitor is off while en is low: the mirror's diode takes no current, the window is held shut, the latch is precharged and the integrators are held in reset.

The leaves are xschem schematics drawn with wires (cells/monitor_*.sch), and spice/monitor.spice joins them with estimated wire loads. spice/venfracsynth.spice places the monitor on `clk_out`, fed by the bias block's `imon`, with en held low, since that deck has no monitor logic.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | the clock to read, `clk_out` |
| en | in | mon_en: mirror on, window, latch and reset enabled |
| swap | in | mon_swap: high exchanges the clock phases at the integrators |
| dac0..dac5 | in | mon_dac, dac0 the LSB: bit b feeds 2^b units into node B over the window |
| start | in | mon_start: its falling and rising edges are the reference edges that bound a comparison |
| cmp | out | mon_cmp: high when the duty seen by the integrators lies above the DAC's point, held until the next decision |
| imon | in | 10 uA sourced by the bias block into the monitor's mirror |
| vdd, vss | supply | |

## Operation

A comparison lasts one reference cycle (MON_INTEGRATE_CYCLES = 1). The window opens on the first rise of `clk` after start falls and closes on the first rise after start rises, so it holds whole clock periods (16 at 800 MHz) wherever the reference edges fall. Flip-flops clocked by `clk` make this window, a copy one period later, and a copy taken on the falling edge. The integrator that holds the clk-high phase is gated by the falling-edge copy and the other by the window itself, so each gate moves only while its own phase is idle and each integrator takes 16 whole pulses. lclk, which fires the latch, rises when the one-period copy falls, one clock period after the window has closed, and falls when the next window opens. The integrators are reset once either latch output has fallen while start is high, and the reset lets go on start's falling edge, before the window opens. The DAC and its fixed units are gated by the window itself.

When en rises, a 0.6 pF capacitor from en lifts the mirror's gate line towards its working point, and the diode settles the rest while the logic holds start high for three reference cycles (MON_SETTLE_CYCLES). The line carries the gates of about 460 units, and in weak inversion a few millivolts short of its working point cost tens of percent of the current (doc/failures/monitor-bias-settling.md).

## Leaves

| Leaf | Contents |
|---|---|
| monitor_bias | en switch into the 100-unit diode of the mirror (units of 0.5/2 um), pull-down and kick capacitor on the gate line ng, en inverter |
| monitor_input | slicer inverter on clk (3.5/1.5 um, clk_n), a 3.75/1.5 um inverter after it (clk_p) with a dummy so both carry equal loads, and the flip-flops' clocks ck and ckb (3/1 um gates) |
| monitor_swap | four equal transmission gates for the phases (sel_a = clk_n, sel_b = clk_p with swap low, the other way round with swap high) and four for the windows (win_a_b, win_b_b, 0.84/1.68 um) |
| monitor_integrator | NOR of sel and its window, two inverters to the steering pair, the 100-unit source, the reset switch and the 1 pF capacitor |
| monitor_dac | six binary groups of units, each steered onto dac_out or into vdd through a switch and dump whose width follows the group's weight, 32 units always on dac_out, a window pair from dac_out into node B or vdd, and 64 fixed units with their own window pair into node A |
| monitor_latch | StrongARM latch with a 2/0.3 um input pair, equal output inverters and a NOR latch |
| monitor_timing | three flip-flops (window, its one-period copy, its falling-edge copy), window_b and window_f_b, lclk, done and the integrators' reset |

The DAC differs from the plan's form in one point: node A takes 64 fixed units and dac_out carries 32 units that are always on, so the net offset is the plan's 32 units, and dac_out's followers stay fast when a bit switches at the reference edge. That change came with two others (dumps for the bits, and the bench's start state), and its own share of the improvement was not separated (doc/failures/monitor-dac-settling.md). The switch and dump of bit b are 0.42 x 2^b um wide, so every unit of every bit sits at the same drain voltage and carries 1 % of a source within 0.6 % at tt, ss and ff; one width for all bits left the MSB's units 3 % short, which read as a gain of 1.03 to 1.055 (doc/failures/monitor-dac-bit-weights.md).

Each integrator gates its own phase, so the gate's delays belong to one integrator and cancel in the swapped reading. The window must reach the integrator's gate while that integrator's phase is idle, within the half-period after the clk edge that set it (0.56 ns at 45 or 55 %). At ss it arrives 0.51 ns after a clk rise and 0.53 to 0.56 ns after a clk fall, and the integrator's phase lags clk by the slicer's delay, about 0.08 ns (doc/failures/monitor-window-late-at-ss.md). Ahead of the crossbar only the slicer and the inverter after it count in full, and they set most of the error that is left (doc/failures/monitor-phase-split.md). The slicer's pull-up is narrower than the inverter's so that the readings at ss and ff lie about equally far from the duty, which centres the error over the corners without reducing its spread.

## Bench

benches/monitor.py is the command bench monitor of signoff/venfracsynth.toml. It reads the corner's header, the netlist and vdd from signoff and the duty to read from SIGNOFF_DUTY, which the row's at = {duty = [45, 50, 55]} sets.

The clock is a pulse generator at 800 MHz with 100 ps edges, through 50 ohm, a sky130_fd_sc_hd__inv_2 and an inv_8, with 15 fF of wire and the monitor's input leaf on `clk`. The pulse's width sets the duty, so `clk` has the same edges at every duty; a sine with a moved offset changed them, and with them the slicer's error. The bench first runs the clock path alone (benches/monitor_clock.sp, 3 ps maximum step) and sets the width by secant steps until the duty at `clk`, measured at vdd/2 over whole periods by venfracsynth/measure.py, is within 0.1 % of the target. That duty is the bench value.

The reading runs benches/monitor.sp in one ngspice session: one transient for each of the twelve comparisons, in the logic's order (en rising three reference cycles before the first, the DAC code and swap changing as start falls). en, start and swap come through sky130_fd_sc_hd__inv_1 drivers and the DAC bits, which stand still through a comparison, through 2 kohm; the logic's input cell loads cmp. The search is the logic's, decision by decision; tests/test_monitor_search.py holds it against rtl/monitor_search.sv in Icarus. Each transient starts from the state in which the logic's reset cycle leaves the monitor (integrators at vdd, window shut, latch decided), set by .ic. Both reference edges of every comparison reach start 0.66 ns before a clk rise (MONITOR_EDGE_NS moves them), the case in which a latch fired on the reference edge would see a window cut mid-period, so every reading of the row is that case.

Every comparison checks that the window lasts 16 clock periods within 0.2 of a period and that cmp is a logic level when read. The bench stops with an error when ngspice fails, when a check fails, when imon is outside 7 to 14 uA after the first comparison, or when the clock cannot be brought within 0.5 % of the target.

| Figure | Meaning |
|---|---|
| clock_width_ps | width of the source's pulse |
| duty_pct | bench value of the clock's duty |
| first_search, second_search | c1 and c2 |
| code, code_duty_pct | mon_code and the duty it gives |
| flag | 1 when mon_code lies outside the default window, 48 to 80 (46 to 54 %) |
| difference_mv | node B less node A when the latch fires in the first comparison (DAC at mid-scale, swap low) |
| imon_ua | imon averaged over the windows |
| edge_ns | closing reference edge to the next clk rise, first comparison |
| window_periods | the window length in clk periods farthest from 16 |
| fire_ns | window closing to lclk rising, first comparison |
| error_pct | the row's figure, abs(code_duty_pct - duty_pct) |
| cpu_s | CPU of the whole run |

The deck runs with reltol=1e-3 and chgtol=1e-15: at the default charge tolerance the integrators' difference strayed by up to 8 mV, two DAC codes (doc/failures/monitor-charge-tolerance.md). The latch regenerates within one of the solver's steps, so each comparison forces time points every 15 ps from 0.1 ns before to 0.5 ns after the clk rise that fires it (doc/failures/monitor-latch-timestep.md). Device bypass is off.

`make bist DUTY=47` makes one reading at tt without mismatch, with the corner test's header (tests/cases/header_tt.spice), and prints the bench value, the code, the duty it gives and the flag.

## Results

All figures are from the schematics (transistors, no layout).

Readings without mismatch, from one run of `signoff sim signoff/venfracsynth.toml monitor --corner tt,ss,ff --samples 0` with 45 and 55 % clocks, two readings at a time beside other designers' runs.

| Corner | 45 % | 55 % | CPU a reading (s) |
|---|---|---|---|
| tt | 45.50 | 54.75 | 45 |
| ss | 45.00 | 54.75 | 42 |
| ff | 45.50 | 55.00 | 50 |

`make bist DUTY=47` read code 53, 47.25 %, flag 0, for a 47.000 % clock (c1 = 26, c2 = 37), in 58.7 s of CPU.

The row, `signoff sim signoff/venfracsynth.toml monitor --corner tt,ss,ff --samples 8 -j 2` (8 mismatch samples at each corner and duty):

| Corner | 45 %, largest error | 50 % | 55 % | readings over 1 % | CPU a reading (s) |
|---|---|---|---|---|---|
| tt | 0.75 | 0.50 | 1.00 | 0 of 24 | 48 to 60 |
| ss | 0.50 | 0.75 | 0.75 | 0 of 24 | 47 to 63 |
| ff | 0.75 | 0.75 | 1.00 | 0 of 24 | 53 to 66 |

In that run the row was met, with its worst readings, 1.00 % at tt and ff with a 55 % clock (sample 7 at both), on the limit. Every error is a whole number of quarter-percent codes, so the row has no margin below one code. The run was made before the bias block's redraw joined the monitor. In the whole sign-off run of the merged design one reading of 72 read 1.25 % (ff, 55 %, sample 7), and the worst at tt and ss was 1.00 %, so the row stands on signoff/pending. The record of the four attempts is signoff/attempts/monitor_error.md. The machine ran 4 to 16 simulations at once during the row, so the CPU figures are high by up to about a fifth against a quiet machine.

The power row's bench (`signoff sim signoff/venfracsynth.toml power --corner tt`, schematics, run once) measured 0.188 mW in the monitor with en low, within a total of 3.674 mW. With en low only the slicer, the inverter after it and the gates they drive follow `clk_out`.

## Planted fault

A crossbar wired so that sel_a takes clk_n and sel_b takes clk_p whatever swap says makes both searches integrate the same phase, so c1 - c2 no longer follows the duty. In a copy of the tree with that change and the leaves netlisted, one reading without mismatch at tt read 49.75 % for a 45 % clock (c1 = 21, c2 = 22) and 50.00 % for a 55 % clock (c1 = c2 = 43), errors of 4.75 and 5 %, so every reading at 45 and 55 % misses the row.

That slip is not one of the configuration's faults. A fault reruns its row at every corner and sample, and this row's 72 readings take about an hour of CPU, so the second circuit fault sits on the pfd_pump bench instead (tests/faults/pump_source_units.patch, caught by static_phase_error), as the CI budget of the architecture asks.

## Limits

- The slicer's threshold (about 0.88 V at every corner against a vdd/2 of 0.855 to 0.945 V) and its rise and fall delays count in full ahead of the crossbar. With the narrower pull-up the readings' offsets without mismatch are about +0.15, -0.11 and +0.16 % at tt, ss and ff, and the front end still spreads by about 0.6 % over the corners (doc/failures/monitor-phase-split.md). A comparator whose threshold is vdd/2 by construction is the change to make.
- Part of the scatter between readings is the transient's time-step control, up to about 0.15 % of duty, which tighter options cut to about a fifth at about 1.5 times the CPU (doc/failures/monitor-bench-tolerance.md).
- A comparison lasts one reference cycle, so 1 % of duty is about 3.8 mV on the nodes and one DAC code 1.9 mV. Readings with two reference cycles took 87 s of CPU (doc/failures/monitor-bench-cpu.md).
- The readings depend on the clock's edges at the slicer. The bench's inv_8 gave edges of 61 and 45 ps (20 to 80 %, ss, measured with the earlier sine source); `clk_out` comes from the combiner's own driver, whose edges were not measured with the monitor on it.
- Each integrator's window must move inside the idle half-period, 0.56 ns at 45 or 55 %. At ss it arrives 0.51 to 0.56 ns after its clk edge (doc/failures/monitor-window-late-at-ss.md), so a duty outside 45 to 55 % at 800 MHz leaves it no margin.
- The monitor draws 0.19 mW with en low, from the slicer and the inverter after it following `clk_out`.
