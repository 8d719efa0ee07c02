# Ring oscillator and combiner

The oscillator is a three-stage pseudo-differential current-starved ring. Two inverter rings run in antiphase and weak cross-coupled inverters in every stage hold them complementary. A bias leaf turns vctrl and the band code into two starving voltages, vn and vp, that every stage mirrors. The band code also switches a MIM bank on each of the six ring nodes. The combiner squares ph and ph_b into the rail-to-rail clk_out. A higher vctrl and a higher band both give a higher frequency.

| Cell | Ports | Contents |
|---|---|---|
| ring (spice/ring.spice) | vctrl band0 band1 band2 band3 ph ph_b vdd vss | one ring_bias, three ring_stage, six ring_bank, estimated wire loads |
| ring_bias | vctrl band0..band3 vn vp bandb0..bandb3 vdd vss | V-to-I and control legs, fixed resistor legs, degenerated vn diode, vp diode, band inverters |
| ring_stage | in in_b out out_b vn vp vdd vss | two starved inverters and two starved coupling inverters, nMOS starving devices degenerated |
| ring_bank | node band0..band3 bandb0..bandb3 vss | four binary MIM bits with their switches and keepers |
| combiner | ph ph_b clk_out vdd vss | input inverters, cross-coupled latch, two-stage driver |

## Band structure

The frequency of a starved ring follows I/C. A bank of binary MIM bits alone gives steps that grow with frequency, and binary current legs alone give steps that shrink. The band code k therefore switches both, in opposite sense:

- The starving current is proportional to 16 + k units. In ring_bias both the fixed current and the control current have a 16-unit leg and four binary legs.
- The node capacitance is C0 + (15 - k) Cu. C0 is the device and wire capacitance of the node (about 50 fF, judged from the band steps), and Cu is one 1.1 x 1.1 um MIM bit (about 3.1 fF).

The current step shrinks as k rises while the capacitance step grows, so their product steps almost geometrically, by 8 to 9 % a band at tt. The bank bits are connected to vss through nMOS switches whose width scales with the bit, and they are in circuit while their band bit is low. The current legs are switched in the bias leaf only. The stages see the band through vn and vp, so every starving device keeps one size.

A bit whose switch is off would leave its bottom plate floating, and the switch's drain junction would then rectify the ring swing and make the frequency drift for tens of nanoseconds. Each bit therefore has a minimum nMOS keeper from the ring node to its bottom plate, gated by the true band bit. While the switch is off the keeper ties the plate to the node in the low half of every cycle, so the plate swings between about 0 V and 1.6 V and no junction conducts. While the switch is on the keeper is off. The keepers add about 3 fF to each node in the top band.

## V-to-I and oscillator gain

vctrl drives an nfet_01v8_lvt (4 x 10/0.5 um) with a 31 kΩ res_high_po in its source. The lvt device is needed because the threshold of nfet_01v8 (0.62 to 0.67 V) lies above the bottom of the control window. Its drain current flows through the reference diode vq, 13 units of pfet_01v8_lvt (1/0.5 um), and 16 units copy it into vn. A 134 kΩ res_high_po from vq to vss keeps about 10 uA in the reference diode, so vq stays fast near the bottom of the window, where the control current is only a few microamperes. vq sits near 1.3 V, which keeps the transconductor saturated up to the top of the window at every corner.

The fixed part of the current does not pass through the reference. Legs of res_xhigh_po (170 kΩ a unit) feed vn from vdd: 16 units always, and 1, 2, 4 and 8 units through pMOS switches that close with the band bits. The control copy has band legs of the same weights, so both parts scale with 16 + k and Kvco/f changes little from band to band. The ratio of RC to the fixed unit sets Kvco/f, near 0.23 per volt at tt.

vn is a diode of nfet_01v8 (22.1/1 um) over 0.9 kΩ of res_high_po. A copy of 14.5/1 um over 1.42 kΩ feeds the vp diode (pfet_01v8, 14.3/0.3 um). At the 800 MHz setting at tt the vn diode carries 177 uA and the vp diode 113 uA, each with 0.16 V across its resistor.

The resistor-set current varies with the resistor corner, so at fixed settings ff runs 1.5 to 1.8 times faster than ss.

The bench reports Kvco as the chord slope across the window, (f_high - f_low) / (vdd - 1 V), and Kvco/f as that slope over the mid-window frequency. The tuning curves are close to straight lines, so the local slope stays within about 10 % of the chord.

## Ring stage

Each half of a stage is a starved inverter: a pMOS starving device (4 x 10/0.3 um, gate vp), the switches (12/0.15 um pMOS, 6/0.15 um nMOS) and an nMOS starving device (2 x 10/0.3 um, gate vn) over two parallel res_high_po units of 1.08 kΩ (1.41/3.48 um each). A weaker inverter driven by the opposite output couples the two rings. It is starved the same way at 0.35 of the width, over one unit. The switches are wide so that the starving devices set the current even in the top band.

The source resistors of the main legs carry about 0.16 V at the starving current, as the vn diode's own resistor does, so the mirror ratio (1.7 for the main legs at tt) holds over the corners. The resistors divide the flicker of vn and of the starving devices by 1 + gm·R, which is 2.2 to 2.7. The pMOS side has no degeneration. pfet_01v8 flicker is far lower, and the drain of the vp copy, at 0.62 V, has no headroom to spare. The pMOS starving devices carry 2.8 times the current of the vp diode.

## Combiner

Each of ph and ph_b drives an input inverter, and a cross-coupled pair of a third of their strength joins the two outputs, so clk_out switches where ph and ph_b cross. A buffer and a 16/8 um driver follow. The complementary node carries a dummy buffer of the same size so that both latch nodes see the same load. clk_out drives the prescaler's clk, one sky130_fd_sc_hd__clkbuf_16 input and 100 fF of wire.

## Results

The oscillator bench (benches/osc.py) was run on the schematics at the three corners with `signoff sim signoff/venfracsynth.toml osc --corner C`, with the prescaler schematic as the clk_out load. Power covers ring and combiner at the band and vctrl nearest 800 MHz. CPU time is for the whole bench on one thread.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| fmin_mhz (band 0, vctrl 0.5 V) | 270.1 | 208.4 | 367.0 | 400 max |
| fmax_mhz (band 15, vctrl vdd - 0.5 V) | 1049.9 | 873.9 | 1347.7 | 800 min |
| worst overlap_pct | 9.37 (bands 11 and 12) | 5.42 (bands 11 and 12) | 12.76 (bands 7 and 8) | 5 min |
| Kvco/f, bands 15 to 0 (per volt) | 0.219 to 0.238 | 0.206 to 0.235 | 0.235 to 0.240 | 0.20 to 0.25, design |
| power_mw near 800 MHz | 2.44 (band 13) | 2.10 (band 15) | 2.96 (band 9) | 2.5 at tt, budget |
| duty_pct near 800 MHz, no mismatch | 49.4 | 49.9 | 48.7 | 46 to 54 |
| bench CPU time (s) | 399 | 364 | 554 | |

The overlap at ss is the figure closest to its limit, followed by Kvco/f in band 15 at ss and fmin at ff. Degeneration leaves the starving devices less headroom in the top bands, so Kvco/f falls from band 0 to band 15 a little more than before (0.211 to 0.242 at ss before the bias was redrawn).

The temperature crossings still miss the range, as the failure note "Ring: tuning range lost at the temperature crossings" records for the earlier ring. Single runs of the redrawn ring, outside the bench, gave 723.6 MHz in band 15 at the top of the window at ss, 1.71 V and -40 °C (672.8 MHz before), and 408.5 MHz in band 0 at the bottom of the window at ff, 1.71 V and 125 °C (409.4 MHz before).

## Noise

The ring's random jitter is estimated as the Random-jitter estimate describes in its section on the ring, from the impulse sensitivity of the running ring and the kit's device noise at bias points through the cycle. Run: `python3 -m venfracsynth.jitter tests/cases/params_tt.json` with the signoff variables set to the tt header of tests/cases/header_tt.spice and the leaf netlists of build/xschem, one thread, 295 s of CPU. Every figure is an estimate from the schematic.

| Source | Jitter, 10 kHz to 25 MHz at 799 MHz (ps rms) |
|---|---|
| ring_bias | 10.87 |
| ring_white | 3.83 |
| ring_flicker | 3.27 |
| the other blocks (pump, filter, bias, refbuf, DTC) | 1.72 |
| Total | 12.10 |

Within ring_bias the vn diode gives 6.2 ps, the vp diode 5.1 ps, the vp copy 4.9 ps, the reference diode 3.5 ps, and the two diode resistors 2.3 and 2.0 ps. Referred to vctrl the bias noise is 1.39 uV/rtHz at 10 kHz and 0.23 uV/rtHz at 1 MHz. The oscillator gain that the impulse sensitivity predicts (184.4 MHz/V) agrees with the measured one (185.7 MHz/V) within 1 %.

Three designs were taken through the estimate. Attempts 1 and 2 were estimated with the same functions of venfracsynth/jitter.py on the ring alone (preset, kick run, held stages and bias), with the spectra of the other blocks taken from the first estimate, which the ring does not change. Attempt 3 is the committed ring, run as above.

| Design | Change | Total (ps) | ring_bias | ring_white | ring_flicker | Oscillator |
|---|---|---|---|---|---|---|
| before | first ring | 52.86 | 51.94 | 5.09 | 8.21 | rows met at tt, ss and ff |
| attempt 1 | nMOS starving devices, vn diode and vp copy degenerated by about 0.21 V | 20.06 | 19.43 | 3.61 | 2.96 | preset at tt only: band 12, 0.943 V, 194 MHz/V |
| attempt 2 | fixed current from resistor legs into vn, reference on the control current, vn diode and copy 1 um long, 0.16 V of degeneration | 12.36 | 11.21 | 3.71 | 3.21 | tt: 269.6 to 1058.3 MHz, overlap 10.5 % or more, Kvco/f 0.232 to 0.253, 2.39 mW. Too slow after a vctrl step at ss |
| attempt 3 | vn diode current raised from 146 to 177 uA, resistors built from one unit, vp diode at 1/2.8 of the starving pMOS | 12.10 | 10.87 | 3.83 | 3.27 | rows met at tt, ss and ff (above) |

Attempt 2 missed the design range of Kvco/f in bands 0 to 2 at tt, and a band 15 step at ss left the periods 0.8 % apart 4 ns later, close to the bench's 1 % limit. The failure notes "Ring: bias and starving devices over the jitter budget" and "Ring: resistor-fed bias too slow for the oscillator bench" give the causes.

The total meets the specification's 15 ps with 19 % of margin and misses the 12 ps stretch by 0.1 ps. The architecture's budget gives the ring 5 ps. The ring's own stages take 5.0 ps (ring_white and ring_flicker together), and the bias adds 10.9 ps on top. What remains of the bias is the flicker and thermal noise of the two diodes and the vp copy. Longer diodes would slow vn and vp further, and more diode current would take the ring past its 2.5 mW share.

## Start-up

The ring needs no initial condition. These runs were made at tt in band 15 with vctrl at 0.5 V, on a copy of the oscillator bench's deck with a 5 ps step. From the DC operating point the first clk_out edge comes at 2.3 ns, and after one period 11 % short the period is steady. From an all-zero state (transient with uic) the bias first charges the starving gates, so regular edges begin at 5.4 ns and the period is within 1 % of its final value three cycles later. From a state with all six ring nodes high, edges begin at once and the period is within 1 % from the fourth cycle. In every case the two rings end in antiphase, with the rising edge of ph 27 ps from the falling edge of ph_b.

Start-up from the operating point is slower in the slow bands at ss. In band 9 at vctrl 0.5 V the first clk_out edge came at 4.6 ns, followed by one period 9 % short of the steady one.

## Oscillator bench

The bench runs one transient for each band. The band code is held by one sky130_fd_sc_hd__conb_1 tie cell a bit. The operating point is found with ph held low (.ic), so the ring starts from a full swing at the first time step and the first segment settles as fast as the others. The bench's own vctrl source steps from the bottom to the middle and then the top of the window, and each step is measured 4 ns after it, over at least eight cycles. A reading whose periods spread by more than 1 % is rejected as unsettled. The time step gives 50 steps a cycle at the fastest frequency that the band reaches at any corner. Band 0's segments are long enough for nine cycles at the slowest corner, and every later band's for nine cycles, with 15 % margin, at the lowest frequency that the band below it measured at this corner times the band step. At tt this sizing took the bench from 594 to 528 s of CPU, the two run side by side on a machine with 5 to 8 of its 8 cores busy, and moved the frequencies by at most 0.04 %, Kvco by 0.14 % and the overlaps by 0.03 points. At ss, whose frequencies set the band's own segments, every run and figure is unchanged (523 against 517 s of CPU). The rest of the time goes into the 25 ps and finer steps, which the crossing scatter needs.

venfracsynth/osc.py holds the runs that the oscillator, duty-cycle and closed-loop benches use. preset() chooses the band for a target frequency from one run of the middle band and the measured band step, moves to a neighbour until the target lies in the middle 60 % of the band, finds vctrl on the parabola through the band's three readings, and checks the result with a run at vctrl and 100 mV either side. It returns the band, vctrl, the measured frequency (within 0.1 % of the target) and Kvco from the two side points. A reading 4 ns after a step lies up to 0.1 % below one 20 ns after it (tt band 11, ss bands 0, 14 and 15), because the degenerated vn diode settles more slowly than the old one. fmax and the overlaps therefore read at most 0.1 % and 0.1 point low.

In band 0 at ff the bench's time step leaves the clk_out crossings scattered by up to 10 ps from cycle to cycle, with the earlier ring as with this one, which brings the spread of a reading close to the 1 % limit. The failure note "Ring: oscillator bench rejected band 0 at ff on time-step scatter" gives the runs.

doc/plots/tuning.png shows the tt tuning curves of the ring before its bias was redrawn. doc/plots/tuning.py regenerates it from the tuning.csv that the bench writes in its run folder.

## Duty-cycle bench

benches/duty.py tunes the ring to 800 MHz with preset() at the corner and mismatch sample that it is given. It then runs the same deck once more at that band and vctrl, with 100 steps a cycle, and reads the duty cycle of clk_out at vdd/2 over eight whole periods that begin 4 ns after the start. Both runs use one deck, so they draw the same mismatch sample, and the bench fails if the second run lands more than 0.5 % away from 800 MHz. The loads are those of the oscillator bench: the prescaler with mc low, one sky130_fd_sc_hd__clkbuf_16 input and 100 fF. No trim is applied. Beside duty_pct the bench prints the high time in ps and the duty cycle of ph, both of which mismatch moves. At 100 steps a cycle duty_pct reads 0.010 to 0.021 points lower than at 200 (tt, tt sample 1 and ss sample 2), and a run takes 7 to 13 % less CPU (68 against 73 s at tt, side by side on a busy machine). Most of a run is preset(): one run of the middle band, one or more of the bands towards the target, and the check at vctrl and 100 mV either side.

The bench was run with eight mismatch samples at ff, the corner whose nominal duty cycle lies furthest from 50 % (`signoff sim signoff/venfracsynth.toml duty --corner ff --samples 8`), and once without mismatch at tt and ss (benches/duty.py with the signoff variables of each corner's nominal header).

| Corner | Samples | duty_pct | high_time_ps | ring_duty_pct (ph) | Bands used | CPU a run (s) |
|---|---|---|---|---|---|---|
| tt | none | 49.45 | 618.0 | 47.81 | 13 | 65 |
| ss | none | 49.94 | 623.7 | 49.07 | 15 | 60 |
| ff | 8 | 48.28 to 49.26 | 602.9 to 614.9 | 47.10 to 47.75 | 8 and 9 | 81 to 112 |

The limit is 46 to 54 %. ph itself is up to 2.9 % below 50 % at ff, and the combiner, which switches where ph and ph_b cross, brings clk_out within 1.7 % of 50 %. The samples at tt and ss that the ring before its bias was redrawn gave (49.12 to 50.15 % and 49.60 to 50.47 %) were not repeated on the new ring.
