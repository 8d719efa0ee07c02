# Duty-cycle monitor

The monitor measures the duty cycle of `clk_out` for the chip's self-test. Two integrators, each a 10 uA current source into a MIM capacitor node reset to vdd, share the clock: one takes current while `clk` is high, the other while it is low, for two reference cycles. A StrongARM latch then tells which node has fallen further relative to its capacitance. An offset DAC moves capacitance from one node to the other, which shifts the duty at which the two nodes balance in steps of 0.5 % across 34 to 66 %. The logic (monitor_search in rtl/) runs a 6-bit successive-approximation search on the DAC with swap low (c1) and again with swap high (c2), and reads mon_code = c1 - c2 + 64, duty = 34 % + 0.25 % x mon_code (doc/logic.md, Monitor search).

Because the DAC is a capacitor ratio, the step does not depend on the current, the window length or the supply. swap exchanges the two clock phases at the integrators' switches, so the second search reads the complementary duty through the same integrators, DAC and latch, and their offsets cancel to first order. The monitor is off while en is low: no bias current flows and the integrators are held in reset.

The leaves are xschem schematics written by tools/monitor_schematic.py (cells/monitor_*.sch), and spice/monitor.spice joins them with estimated wire loads. spice/venfracsynth.spice places the monitor on `clk_out`, fed by the bias block's `imon`, with en held low, since that deck has no monitor logic.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | the clock to read, `clk_out` |
| en | in | mon_en: bias on and reset released; low holds everything in reset with no bias current |
| swap | in | mon_swap: high exchanges the phases at the integrators' switches |
| dac0..dac5 | in | mon_dac, dac0 the LSB: bit b moves 2^b units to node A |
| start | in | mon_start: high resets the integrators; it stays low for the window, and its rising edge ends the window and fires the latch |
| cmp | out | mon_cmp: high when the duty seen by the integrators lies above the DAC's point, held until the next comparison |
| imon | in | 10 uA sourced by the bias block into the monitor's diode (0.3 to 1.3 V) |
| vdd, vss | supply | |

## Operation

One comparison follows the logic's three reference cycles. With start high the integrators are held at vdd, and the DAC code of the next trial is applied on the edge that lowers start. The reset lets go 1.8 ns (ff) to 3.2 ns (ss) after start falls, once the 16 um reset switches have absorbed the charge that the DAC switches' gates couple in, and the window opens 0.2 to 0.4 ns later. The window closes with the same delay after start rises, so it lasts as long as start stays low, within 22 ps at every corner. The latch fires 0.46 to 0.78 ns after the window closes, and the integrators are reset 0.8 to 1.5 ns after that (monitor deck without mismatch, ff to ss). The logic samples cmp at the end of that reference cycle.

During the window each integrator's current source always conducts, into its node while its phase is high and into vdd while it is low, so the sources never leave saturation. The first comparison of a reading follows en by one reference cycle, in which the bias and the gate line of the sources settle.

## Clock input and swap

The clock is sliced once by an inverter with a weak pull-up (1.5/1.5 um). An equal copy of it gives the complement, and two equal NOR gates, closed by window_b, give `clk_t` and `clk_b`. Between windows both phases stay low, so the integrators' switches and the crossbar are still. The first inverter follows `clk` at all times, and draws only its switching current while the monitor is off.

A CMOS gate switches near 0.81 to 0.91 V at every corner, while vdd/2, where duty is defined, moves from 0.855 to 0.945 V. Ahead of the crossbar the swap cannot cancel that, so the slicer was chosen for the ratio at which its error stays within 0.1 % over the corners (doc/failures/monitor-slicer-threshold.md). Its error is then about +2 %, which a trim of 9 DAC units takes out: they sit on node A during the first search and on node B during the second, which shifts the two searches' points apart by about 4 %.

The crossbar is four transmission gates (2/4 um): phase_a is `clk_t` and phase_b `clk_b` while swap is low, and the other way round while it is high.

## Integrators

Each integrator has a 4/2 um nMOS source on the gate line `ng`, a steering pair (1/0.15 um) to the node and to vdd, two inverters that give the pair complementary gates from the phase, a 16/0.15 um pMOS reset to vdd and 74 MIM units of 2 x 2 um. `ng` comes from a 4/2 um diode that takes `imon` through a 2/0.15 um switch closed by en, and a 0.42 um pull-down holds it low while en is low.

Charge that both nodes receive in every cycle, for instance from the steering pair's switching, does not cancel between them, because the DAC makes the two capacitances unequal. A common share e of the charge per cycle scales the reading by 1/(1 + 2e). It is about +5 % here, so the node capacitance is sized to make one DAC unit 1/219 of both nodes, and one code is 0.5 % after that stretch (doc/failures/monitor-steering-common-charge.md).

## Offset DAC

| Group | Units | Switches (0.42/0.15 um) | Node while the control is high / low |
|---|---|---|---|
| dac0..dac5 | 1, 2, 4, 8, 16, 32 | one pair per unit | A / B |
| fixed | 1 | one pair | B always |
| trim | 9 | one pair per unit | B / A, controlled by swap |

Every unit is a 2 x 2 um MIM capacitor with its own pair of pMOS switches, so each unit carries the same junctions. Raising the code moves units to A, which raises the duty at which the nodes balance.

## Latch

The StrongARM latch has a 2/0.3 um input pair, a 0.5/0.15 um tail and 1/0.15 um cross-coupled pairs, with 0.5 um precharge devices on its outputs and the pair's drains. Each output drives one equal inverter into a NOR latch, so both outputs carry the same load whatever the last decision was (doc/failures/monitor-latch-hysteresis.md). cmp is high when node B is above node A at the firing.

## Timing

`monitor_reset` takes start and en. A pair of equal NOR gates gives a0, which is start or not en. Four 0.42/0.84 um, 1 um long inverters give a0d, which releases the reset. Two more give window_b, the second (0.84/1.5 um) driving the slicer's gates with a pull-up set for equal opening and closing delays (doc/failures/monitor-window-length.md). Two inverters after window_b give a2, and two more give a3. lclk is a0 and a2, so it rises after the window has closed and falls with start. rst_b is low while a0d and a3 are both high, so the reset follows the latch and lets go before the window opens.

## Bench

benches/monitor.py is the command bench monitor of signoff/venfracsynth.toml (cells bias and the seven monitor leaves). It reads the corner's header, the netlist and vdd from signoff, and the duty to read from SIGNOFF_DUTY, which the row's at = {duty = [45, 50, 55]} sets.

The clock is a sine generator at 800 MHz through 50 ohm, a sky130_fd_sc_hd__inv_1 and an inv_4, with 25 fF of wire and the monitor's input leaf on `clk`. At tt its edges are 144 ps (rise) and 80 ps (fall), near those of `clk_out`. A sine has no corners, so the transient needs no breakpoint at every edge. The bench first runs the clock path alone (benches/monitor_clock.sp, 3 ps maximum step, 8 ns), adjusts the sine's offset by secant steps until the duty at `clk` is within 0.1 % of the target, and takes that duty, measured at vdd/2 over whole periods by venfracsynth/measure.py, as the bench value.

The reading runs benches/monitor.sp in one ngspice session in pipe mode: one transient for each of the twelve comparisons, as the logic makes them (en rising a reference cycle before the first, start low for two reference cycles, the DAC code and swap changing as start falls, through sky130_fd_sc_hd__inv_1 drivers, and the logic's input cell on cmp). The search is the logic's, decision by decision, and tests/test_monitor_search.py holds it against rtl/monitor_search.sv in Icarus for nine duties and offsets. Each transient starts from the reset state, which the circuit reaches anyway before the next window opens, and the latch is read 5.5 ns after start rises.

It prints:

| Figure | Meaning |
|---|---|
| duty_pct | bench value of the clock's duty |
| first_search, second_search | c1 and c2 |
| code, code_duty_pct | mon_code and the duty it gives |
| flag | 1 when mon_code lies outside the default window, 48 to 80 (46 to 54 %) |
| difference_mv | node B less node A when the latch fires in the first comparison (DAC at mid-scale, swap low) |
| imon_ua | imon averaged over the windows |
| error_pct | the row's figure, abs(code_duty_pct - duty_pct) |
| cpu_s | CPU of the whole run |

The bench stops with an error when ngspice fails, when cmp is between 10 and 90 % of vdd at the read, when imon is outside 7 to 14 uA, or when the clock cannot be brought within 0.5 % of the target.

The deck runs with trtol=2 and reltol=1e-3, which keep the integrators within 0.3 mV of trtol=1 and within 0.06 % of duty of a 2 ps run. The default trtol gave wrong readings (doc/failures/monitor-timestep.md). Device bypass is off, because with it one operating point at ff ended away from a solution (doc/failures/monitor-operating-point-bypass.md).

`make bist DUTY=47` makes one reading at tt without mismatch, with the corner test's header (tests/cases/header_tt.spice), and prints the measured duty, the code, the duty it gives and the flag.

## Results

All figures are from the schematics (transistors, no layout).

Readings without mismatch, from direct runs of benches/monitor.py with nominal corner headers in the form of tests/cases/header_tt.spice (no mismatch, the corner's models, temperature and vdd):

| Clock (%) | tt code, reading (%) | ss code, reading (%) | ff code, reading (%) |
|---|---|---|---|
| 45.0 | 44, 45.00 | 44, 45.00 | 45, 45.25 |
| 50.0 | 65, 50.25 | 62, 49.50 | 65, 50.25 |
| 55.0 | 84, 55.00 | 83, 54.75 | 85, 55.25 |

The monitor row (`signoff sim signoff/venfracsynth.toml monitor --corner C -j 3`, 8 mismatch samples at each duty) on the same netlists, with device bypass still on in the deck:

| Corner | largest error at 45 % | at 50 % | at 55 % | readings over 1 % | CPU a reading (s) |
|---|---|---|---|---|---|
| tt | 0.993 | 1.245 | 0.998 | 1 of 24 | 61 to 102 |
| ss | 1.248 | 1.010 | 1.263 | 6 of 24 | 58 to 90 |
| ff | 1.491 | 1.245 | 1.240 | 7 of 23 | 90 to 131 |

At ff, 50 %, sample 4 the operating point of the second comparison ended away from a solution, with 1.4 mA in imon, and the bench stopped on its imon check. With device bypass off, as the deck now runs, the same sample read 50.00 % for 50.004 % (error 0.004 %, 151 s of CPU).

`make bist DUTY=47` (device bypass off) read code 51, 46.75 %, flag 0, for a 47.01 % clock, in 77 s of CPU.

The row is not met. Without mismatch every reading lies within 0.51 %, but each mismatch sample carries its own offset of about 0.5 % (sigma) that the swap does not cancel: samples 7 and 8 at tt read 0.8 to 1.2 % high at all three duties, sample 1 about 0.4 % low. The slicer and the phase split, ahead of the crossbar, account for about 0.22 % of it (eight samples of the input leaf alone at tt, 53 % clock). The rest is not yet traced. The transmission gates of the crossbar, which carry the phases through different devices in the two searches, and the first comparison, which sees the bias settling, are the next to check.

## Planted fault

tests/faults/monitor_swap.patch wires the crossbar so that phase_a is `clk_t` and phase_b `clk_b` whatever swap says. Both searches then read the same phase, and the trim alone separates them. With the patch applied to a copy of the tree and `make netlists` run there, `signoff sim signoff/venfracsynth.toml monitor --corner tt --samples 2` read 47.75 to 48.25 % at every duty: errors of 2.72 % at 45 %, 1.76 to 2.01 % at 50 % and 6.77 to 7.29 % at 55 %, so the row fails on all six readings. The fault entry in signoff/venfracsynth.toml reruns the whole row, 72 readings.

## Limits

- The slicer's +2 % is trimmed for clock edges like the bench's. A `clk_out` with edges much faster or slower than 144/80 ps moves the slicer's error, roughly in proportion to the edge times, and the trim then leaves part of it. A ratiometric slicer, a comparator against vdd/2, would remove this, and is the change to make when the layout is drawn.
- The window is two reference periods, a whole number of clock periods only on channels where the output is a multiple of 25 MHz. Elsewhere the part period at the window's end adds up to 0.25 x Tclk / 40 ns of duty, 0.8 % at 800 MHz, and the search sees it as noise. A four-cycle window (MON_INTEGRATE_CYCLES = 4) halves it.
- The first comparison of a reading runs while the bias still settles: imon is about 5 % above its final value in that window. Both integrators share the gate line, so mainly the size of the signal changes.
- The reading takes 12 transients of 45 to 67 ns. On this machine, with other runs beside it, one reading took 58 to 131 s of CPU with device bypass on, and 77 s (make bist) to 151 s with it off, over the 40 s that the CI budget allows a reading (doc/failures/monitor-bench-cpu.md). The row, 72 readings, and its planted fault, as many again, come to about four CPU-hours.
