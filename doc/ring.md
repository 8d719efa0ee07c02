# Ring oscillator and combiner

The oscillator is a three-stage pseudo-differential current-starved ring. Two inverter rings run in antiphase and weak cross-coupled inverters in every stage hold them complementary. A bias leaf turns vctrl and the band code into two starving voltages, vn and vp, that every stage mirrors. The band code also switches a MIM bank on each of the six ring nodes. The combiner squares ph and ph_b into the rail-to-rail clk_out. A higher vctrl and a higher band both give a higher frequency.

| Cell | Ports | Contents |
|---|---|---|
| ring (spice/ring.spice) | vctrl band0 band1 band2 band3 ph ph_b vdd vss | one ring_bias, three ring_stage, six ring_bank, estimated wire loads |
| ring_bias | vctrl band0..band3 vn vp bandb0..bandb3 vdd vss | V-to-I and control legs, fixed resistor legs, degenerated vn diode, vp diode, band inverters |
| ring_stage | in in_b out out_b vn vp vdd vss | two starved inverters with lvt switches and two starved coupling inverters, nMOS starving devices degenerated |
| ring_bank | node band0..band3 bandb0..bandb3 vss | four binary MIM bits with their switches and keepers |
| combiner | ph ph_b clk_out vdd vss | input inverters, cross-coupled latch, two-stage driver |

## Band structure

The frequency of a starved ring follows I/C. A bank of binary MIM bits alone gives steps that grow with frequency, and binary current legs alone give steps that shrink. The band code k therefore switches both, in opposite sense:

- The starving current is proportional to 12 + k units, with each band bit b carrying 2^b + 0.2 units. In ring_bias both the fixed current and the control current have a 12-unit leg and four band legs.
- The node capacitance is C0 + (15 - k) Cu. C0 is the device and wire capacitance of the node, about 50 fF and mostly the gates of the next stage's switches. Cu is one 1.0 x 1.0 um MIM bit, 2.65 fF at typical (the kit's narrowest MIM).

The current step shrinks as k rises while the capacitance step grows, so their product steps almost geometrically, by 8.8 % a band on average at tt. The band legs are 0.2 unit over binary because every bank bit has one keeper of the same size, which stays on the node while the bit is out and leaves each bit that much lighter than binary (doc/failures/ring-bank-keeper-weight.md). The fewer base units and the small bank unit put the larger steps at the bottom of the range and the smaller ones at the top, where the tuning curves flatten at the hot corners.

The bank bits are connected to vss through nMOS switches whose width scales with the bit, and they are in circuit while their band bit is low. The current legs are switched in the bias leaf only. The stages see the band through vn and vp, so every starving device keeps one size.

A bit whose switch is off would leave its bottom plate floating, and the switch's drain junction would then rectify the ring swing and make the frequency drift for tens of nanoseconds. Each bit therefore has a minimum nMOS keeper from the ring node to its bottom plate, gated by the true band bit. While the switch is off the keeper ties the plate to the node in the low half of every cycle, so the plate swings between about 0 V and 1.6 V and no junction conducts. While the switch is on the keeper is off.

The kit widens each side of a MIM by 0.15 ± 0.095 um, so the 1.0 um unit is 2.65 fF at typical and moves by -25 to +31 % with the C corner, against 3 % for a MOS capacitor in accumulation. Banks of MOS capacitors were tried and dropped (signoff/attempts/range_high.md). The range therefore spreads most at the bottom, where the bank is about half of the node.

## V-to-I and oscillator gain

vctrl drives an nfet_01v8_lvt (16 x 10/0.5 um) with four 31 kΩ res_high_po in parallel in its source. The lvt device is needed because the threshold of nfet_01v8 (0.62 to 0.67 V) lies above the bottom of the control window. Its drain current flows through the reference diode vq, 52 units of pfet_01v8_lvt (1/0.5 um), and 48 units of 1.15/0.5 um copy it into vn. Four 134 kΩ res_high_po in parallel from vq to vss keep about 40 uA in the reference diode, so vq stays fast near the bottom of the window, where the control current is only a few microamperes. vq sits near 1.28 V at tt, which keeps the transconductor saturated up to the top of the window at every corner.

The fixed part of the current does not pass through the reference. Legs of res_xhigh_po feed vn from vdd: 12 units always, each four 148 kΩ resistors in parallel, and 1.2, 2.2, 4.2 and 8.2 units through pMOS switches that close with the band bits. The control copy has band legs of the same weights, so both parts scale with the band and Kvco/f changes little from band to band. The ratio of the control resistor to the fixed unit sets Kvco/f, near 0.22 to 0.25 per volt at tt.

vn is a diode of nfet_01v8 (4 x 22.1/1 um) over four 0.9 kΩ res_high_po in parallel. A copy of 4 x 14.5/1 um over four 1.42 kΩ feeds the vp diode (pfet_01v8, 4 x 14.3/0.3 um). Every device and resistor of the bias is four times the width of the bias before, at the same current density, which halves the flicker voltage of each diode and mirror without moving vn and vp. At the 800 MHz setting at tt (band 12, vctrl 0.848 V) the vn diode carries 696 uA and the vp diode 441 uA, each with 0.157 V across its resistor, vn sits at 1.017 V and vp at 0.620 V. The V-to-I loads vctrl with 171 fF (43 fF before), in parallel with the filter's 1.75 pF C2.

The resistor-set current varies with the resistor corner and the bank with the C corner, so at fixed settings ff runs 1.58 to 1.66 times faster than ss at the ends of the window.

The bench reports Kvco as the chord slope across the window, (f_high - f_low) / (vdd - 1 V), and Kvco/f as that slope over the mid-window frequency. The tuning curves are close to straight lines, so the local slope stays within about 10 % of the chord.

## Ring stage

Each half of a stage is a starved inverter: a pMOS starving device (4 x 10/0.3 um, gate vp), the switches (pfet_01v8_lvt 6/0.35 um and nfet_01v8_lvt 6/0.15 um) and an nMOS starving device (2 x 10/0.3 um, gate vn) over two parallel res_high_po units of 1.08 kΩ (1.41/3.48 um each). A weaker inverter driven by the opposite output couples the two rings. It is starved the same way at 0.35 of the width, over one unit, and its switches are pfet_01v8 3/0.15 um and nfet_01v8 1.5/0.15 um.

The switches are lvt because of temperature. A switch sits between its starving device and the output, so it conducts only once its gate has moved a threshold past the starving device's drain. The threshold of pfet_01v8 at ss rises from 0.42 V at 125 °C to 0.83 V at -40 °C, and with it each rising edge waited for most of the input's swing, so the ring at ss and -40 °C ran 17 % slower than at ss and 125 °C (doc/failures/ring-crossing-range.md). pfet_01v8_lvt needs 0.49 V there. Its gate is 0.35 um long, so it is 6 um wide to keep the gate load of the node near that of the regular 12/0.15 um switch it replaces, and the switches' gates are still most of C0.

The source resistors of the main legs carry about 0.16 V at the starving current, as the vn diode's own resistors do, so the mirror ratio holds over the corners. The main nMOS legs carry 0.42 of the vn diode's current and the pMOS starving devices 0.7 of the vp diode's. The resistors divide the flicker of the starving devices by 1 + gm·R, which is 2.2 to 2.7. The pMOS side has no degeneration. pfet_01v8 flicker is far lower, and the drain of the vp copy, at 0.62 V, has no headroom to spare.

## Combiner

Each of ph and ph_b drives an input inverter, and a cross-coupled pair of a third of their strength joins the two outputs, so clk_out switches where ph and ph_b cross. A buffer and a 16/8 um driver follow. The complementary node carries a dummy buffer of the same size so that both latch nodes see the same load. clk_out drives the prescaler's clk, one sky130_fd_sc_hd__clkbuf_16 input and 100 fF of wire. The combiner was not changed with the ring.

## Results

The oscillator bench (benches/osc.py) was run on the schematics at the three corners with `signoff sim signoff/venfracsynth.toml osc --corner C`, with the prescaler schematic as the clk_out load, and at the four crossings with `python3 tools/crossings.py run CROSSING osc` (doc/crossings.md). Power covers ring and combiner at the band and vctrl nearest 800 MHz. CPU time is for the whole bench on one thread, two runs at a time on a shared machine.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| fmin_mhz (band 0, vctrl 0.5 V) | 257.39 | 200.13 | 333.16 | 400 max (380, design) |
| fmax_mhz (band 15, vctrl vdd - 0.5 V) | 1105.02 | 874.97 | 1380.46 | 800 min (840, design) |
| worst overlap_pct | 9.73 (bands 0 and 1) | 5.86 (bands 13 and 14) | 12.60 (bands 0 and 1) | 5 min |
| Kvco/f over the 16 bands (per volt) | 0.219 (band 15) to 0.253 (band 0) | 0.192 (band 15) to 0.246 (band 0) | 0.241 (band 15) to 0.254 (band 8) | 0.20 to 0.25, design |
| power_mw near 800 MHz | 4.148 (band 12) | 3.491 (band 15) | 4.969 (band 9) | |
| duty_pct near 800 MHz, no mismatch | 49.75 | 50.41 | 48.95 | 46 to 54 |
| bench CPU time (s) | 127 | 139 | 155 | |

| Figure | slow_cold | fast_hot | slow_low_rc | fast_high_rc |
|---|---|---|---|---|
| fmin_mhz | 176.11 | 360.10 | 347.59 | 185.71 |
| fmax_mhz | 887.30 | 1205.37 | 1025.99 | 1066.24 |
| worst overlap_pct | 7.56 (bands 13 and 14) | 7.29 (bands 0 and 1) | 6.22 (bands 13 and 14) | 11.53 (bands 0 and 1) |
| Kvco/f over the 16 bands (per volt) | 0.235 to 0.280 | 0.183 to 0.241 | 0.146 to 0.232 | 0.257 to 0.276 |

Over all seven the highest band ends at 874.97 MHz or above (ss) and the lowest starts at 360.10 MHz or below (fast_hot), 4.2 % and 5.2 % inside the design review's 840 and 380 MHz, and the worst overlap is 5.86 % (ss). Before this ring the figures were 723.1 MHz at slow_cold and 408.8 MHz at fast_hot. An extracted ring commonly runs at 0.45 to 0.8 of its schematic, so the ring must be drawn and extracted before the range is known to hold on silicon.

Kvco/f falls towards the top bands at the hot corners (to 0.192 at ss and 0.146 at ss with low R and C), where the top bands' current is largest and the stage's frequency grows more slowly than its current. It exceeds 0.25 per volt by up to 0.004 at tt and ff and reaches 0.28 at the cold crossings. The model bench's loop figures at the corners are under Noise and loop below.

The ring and combiner take 4.15 mW near 800 MHz at tt against 2.44 mW before. The 1.7 mW more is the bias chain's fourfold width at the same current density, spent on flicker noise. The stages draw about what they drew before at the same frequency. In the power bench's whole deck, locked at 800 MHz with N = 16 at tt, the ring takes 3.548 mW and the combiner 0.631 mW, and the total rises from 3.729 to 5.428 mW against the row's 22 mW (`signoff sim signoff/venfracsynth.toml power --corner tt`, 154 s of CPU).

## Noise and loop

The ring's random jitter is estimated as the Random-jitter estimate describes in its section on the ring, from the impulse sensitivity of the running ring and the kit's device noise at bias points through the cycle. The kicks are placed by the kick deck's own period since doc/failures/jitter-kick-phase-bunching.md. Run: the model bench at tt, `signoff sim signoff/venfracsynth.toml model --corner tt`, with the DTC's extraction and the schematics of every other block, 514 s of CPU for the whole bench. Every figure is an estimate.

| Source | Jitter, 10 kHz to 25 MHz at 799 MHz (ps rms) | Before |
|---|---|---|
| ring_bias | 5.34 | 10.59 |
| ring_white | 3.88 | 3.72 |
| ring_flicker | 2.96 | 3.23 |
| pump | 1.01 | 0.99 |
| bias_dtc | 0.76 | 0.66 |
| filter | 0.63 | 0.62 |
| bias_pump | 0.53 | 0.52 |
| dtc | 0.38 | 0.34 |
| refbuf | 0.04 | 0.04 |
| Total | 7.39 | 11.78 |

`python3 -m venfracsynth.jitter` with the signoff variables set to the header, netlist and params.json of that run, one thread, runs the same decks and integrates with the module's closed-form loop, which gives 7.62 ps in total and 5.50 ps for the bias. Within ring_bias the vn diode gives 3.30 ps, the vp diode 2.37 ps, the vp copy 2.26 ps, the reference diode 1.89 ps and the control copy 1.00 ps, each half of its part before. The impulse sensitivity predicts an oscillator gain of 210.8 MHz/V against the 191.9 MHz/V that osc.preset measures, and Γ rms is 0.80 at the inner node and 1.03 at ph. The same command with tests/cases/params_tt.json and the tt header of tools/crossings.py gives 11.78 ps in total and 10.65 ps for the bias on the ring before, with the kicks placed the same way, and 7.58 and 5.50 ps on this ring. The attempts are in signoff/attempts/jitter.md.

The model bench reads the band table, Kvco and the presets from the osc bench's code at its own corner, so its loop figures follow the new ring. Runs: `signoff sim signoff/venfracsynth.toml model --corner C` at tt, ss and ff, one at a time, model with the extracted DTC.

| Figure | tt | ss | ff | Before (tt, ss, ff) |
|---|---|---|---|---|
| Closed-loop bandwidth over the 401 channels (MHz) | 2.140 to 2.335 | 2.235 to 2.705 | 1.955 to 1.982 | 2.064 to 2.177, 2.379 to 2.638, 1.839 to 1.875 |
| Lowest phase margin (deg) | 60.5 | 58.6 | 58.7 | 60.7, 58.9, 58.4 |
| Worst spur within 25 MHz at 799 MHz after the LMS (dBc) | -50.4 | -47.1 | -52.1 | -50.2, -47.1, -52.3 |
| Bands of the 400, 600 and 800 MHz channels | 3, 8, 12 | 6, 11, 15 | 1, 5, 9 | |
| CPU of the bench (s) | 514 | 282 | 378 | |

The widest bandwidth is at 400 MHz at ss, where Kvco/f is highest among the bands that the loop uses there. From ±10 % of gain with ±60 ps of sense offset the LMS ends 0.60 to 0.67 % (tt), 0.33 to 0.54 % (ss) and 0.63 to 0.81 % (ff) from the endpoint gain, as on the ring before, with no cal_fail at 400.5 or 799.5 MHz.

The loop bench at tt (`signoff sim signoff/venfracsynth.toml loop --corner tt`, 17.3 minutes of CPU) preset the ring to band 12 at 0.846 V (191.9 MHz/V) and the DTC to gain code 102, and the whole transistor deck locked. The settling run ended at +7.1 ps of phase error with 26.8 ps of spread over its last 32 cycles (+4.9 and 20.8 ps on the ring before), and the step run counted no errors or slips, judged 51 sense signs with none wrong, settled 7.3 % of the step short of the new channel and agreed with the model within 5.6 % of the step (4.6 % before). doc/plots/step.png is drawn from this run.

The planted slip of the filter's C1 (tests/faults/filter_c1_units.patch) no longer lifts the jitter over its row: on this ring the model bench at tt in a copy of the project with the patch applied gave 11.20 ps, with the phase margin at 12.3° and the bandwidth at 3.01 to 3.16 MHz, so the fault now names the phase_margin row, which reruns the model at tt, ss and ff instead of tt alone.

The parameter files in tests/cases, which the logic bench and the unit tests read, still hold the bands and ring_outside of the ring before. Measured again on this ring they put the logic bench's band_edges_ss case 2 % past its frequency check, and the other 25 cases pass (doc/failures/ring-params-band-edges.md).

## Start-up

The ring needs no initial condition. These runs were made at tt in band 15 with vctrl at 0.5 V (927 MHz), on copies of the oscillator bench's deck with a 5 ps step and its loads. From the DC operating point the first clk_out edge comes at 2.8 ns, and every period is within 1 % of the steady one. From an all-zero state (transient with uic) the bias first charges the starving gates, and after one period of 3.3 ns the period is within 1 % of its final value from the edge at 3.4 ns. From a state with all six ring nodes high, edges begin at 0.9 ns and the period is within 1 % from the edge at 3.5 ns. In every case the two rings end in antiphase, with the rising edge of ph 41 ps from the falling edge of ph_b.

From a state with only ph held low, the rings take about two cycles to fall into antiphase, which in band 0 at ss and -40 °C reaches past the oscillator bench's 4 ns of settling (doc/failures/ring-osc-start-antiphase.md). The bench therefore holds ph low and ph_b high, from which the first edge comes at 0.5 ns and every period is steady.

## Oscillator bench

The bench runs one transient for each band. The band code is held by one sky130_fd_sc_hd__conb_1 tie cell a bit. The operating point is found with ph held low and ph_b high (.ic), so both rings start in antiphase from a full swing at the first time step and the first segment settles as fast as the others. The bench's own vctrl source steps from the bottom to the middle and then the top of the window, and each step is measured 4 ns after it, over at least eight cycles. A reading whose periods spread by more than 1 % is rejected as unsettled. The time step gives 50 steps a cycle at the fastest frequency that the band reaches at any corner or crossing, and band 0's segments are long enough for nine cycles at the slowest. Both come from an envelope of the seven corners' bands with about 10 % margin in venfracsynth/osc.py. Every later band's segment is long enough for nine cycles, with 15 % margin, at the lowest frequency that the band below it measured at this corner times the band step.

venfracsynth/osc.py holds the runs that the oscillator, duty-cycle and closed-loop benches use. preset() chooses the band for a target frequency from one run of the middle band and the measured band step (1.09), moves to a neighbour until the target lies in the middle 60 % of the band, finds vctrl on the parabola through the band's three readings, and checks the result with a run at vctrl and 100 mV either side. It returns the band, vctrl, the measured frequency (within 0.1 % of the target) and Kvco from the two side points.

In band 0 at ff the bench's time step leaves the clk_out crossings scattered by up to 10 ps from cycle to cycle, which brings the spread of a reading close to the 1 % limit. The failure note "Ring: oscillator bench rejected band 0 at ff on time-step scatter" gives the runs.

doc/plots/tuning.png shows the tt tuning curves of this ring. doc/plots/tuning.py regenerates it from the tuning.csv that the bench writes in its run folder.

## Duty-cycle bench

benches/duty.py tunes the ring to 800 MHz with preset() at the corner and mismatch sample that it is given. It then runs the same deck once more at that band and vctrl, with 100 steps a cycle, and reads the duty cycle of clk_out at vdd/2 over eight whole periods that begin 4 ns after the start. Both runs use one deck, so they draw the same mismatch sample, and the bench fails if the second run lands more than 0.5 % away from 800 MHz. The loads are those of the oscillator bench: the prescaler with mc low, one sky130_fd_sc_hd__clkbuf_16 input and 100 fF. No trim is applied. Beside duty_pct the bench prints the high time in ps and the duty cycle of ph, both of which mismatch moves.

Runs: `signoff sim signoff/venfracsynth.toml duty --corner C --samples 8 -j 2` at tt, ss and ff, and `python3 tools/crossings.py run CROSSING duty` without mismatch.

| Corner | Samples | duty_pct | high_time_ps | ring_duty_pct (ph) | Band | CPU a run (s) |
|---|---|---|---|---|---|---|
| tt | 8 | 49.16 to 50.48 | 614.4 to 630.7 | 46.18 to 46.94 | 12 | 23 to 30 |
| ss | 8 | 49.83 to 50.93 | 622.9 to 636.5 | 46.69 to 47.27 | 15 | 23 to 31 |
| ff | 8 | 48.33 to 49.89 | 604.2 to 623.5 | 46.13 to 47.05 | 9 | 32 to 43 |
| slow_cold | none | 48.86 | 610.3 | 44.62 | 15 | 30 |
| fast_hot | none | 50.19 | 627.0 | 48.45 | 9 | 23 |
| slow_low_rc | none | 50.58 | 631.9 | 46.81 | 11 | 32 |
| fast_high_rc | none | 48.98 | 612.0 | 46.77 | 14 | 44 |

The limit is 46 to 54 % (48 to 52 % stretch). ph itself lies up to 5.4 % below 50 % (slow_cold), and the combiner, which switches where ph and ph_b cross, brings clk_out within 1.7 % of 50 % everywhere.
