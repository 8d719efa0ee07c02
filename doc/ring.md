# Ring oscillator and combiner

The oscillator is a three-stage pseudo-differential current-starved ring. Two inverter rings run in antiphase and weak cross-coupled inverters in every stage hold them complementary. A bias leaf turns vctrl and the band code into two starving voltages, vn and vp, that every stage mirrors. The band code also switches a MIM bank on each of the six ring nodes. The combiner squares ph and ph_b into the rail-to-rail clk_out. A higher vctrl and a higher band both give a higher frequency.

| Cell | Ports | Contents |
|---|---|---|
| ring (spice/ring.spice) | vctrl band0 band1 band2 band3 ph ph_b vdd vss | one ring_bias, three ring_stage, six ring_bank, estimated wire loads |
| ring_bias | vctrl band0..band3 vn vp bandb0..bandb3 vdd vss | V-to-I, band current legs, vn and vp diodes, band inverters |
| ring_stage | in in_b out out_b vn vp vdd vss | two starved inverters and two starved coupling inverters |
| ring_bank | node band0..band3 bandb0..bandb3 vss | four binary MIM bits with their switches and keepers |
| combiner | ph ph_b clk_out vdd vss | input inverters, cross-coupled latch, two-stage driver |

## Band structure

The frequency of a starved ring follows I/C. A bank of binary MIM bits alone gives steps that grow with frequency, and binary current legs alone give steps that shrink. The band code k therefore switches both, in opposite sense:

- The starving current is proportional to 16 + k units, from a fixed 16-unit leg and four binary legs in ring_bias.
- The node capacitance is C0 + (15 - k) Cu. C0 is the device and wire capacitance of the node (about 50 fF, judged from the band steps), and Cu is one 1.1 x 1.1 um MIM bit (about 3.1 fF).

The current step shrinks as k rises while the capacitance step grows, so their product steps almost geometrically, by 8 to 9 % a band at tt. The bank bits are connected to vss through nMOS switches whose width scales with the bit, and they are in circuit while their band bit is low. The current legs are switched in the bias leaf only. The stages see the band through vn and vp, so every starving device keeps one size.

A bit whose switch is off would leave its bottom plate floating, and the switch's drain junction would then rectify the ring swing and make the frequency drift for tens of nanoseconds. Each bit therefore has a minimum nMOS keeper from the ring node to its bottom plate, gated by the true band bit. While the switch is off the keeper ties the plate to the node in the low half of every cycle, so the plate swings between about 0 V and 1.6 V and no junction conducts. While the switch is on the keeper is off. The keepers add about 3 fF to each node in the top band.

## V-to-I and oscillator gain

vctrl drives an nfet_01v8_lvt (4 x 10/0.5 um) with a 63 kΩ res_high_po in its source. The lvt device is needed because the threshold of nfet_01v8 (0.62 to 0.67 V) lies above the bottom of the control window. Its drain is the reference node vq, a diode of eight pfet_01v8_lvt units (1/0.5 um). The lvt diode holds vq near 1.1 V, so the transconductor stays saturated up to the top of the window at every corner. A 35 kΩ res_high_po from vq to vss adds a fixed current about five times the control current at mid window. The ratio of the two resistors sets Kvco/f, so Kvco/f moves little with process. The pMOS legs copy the reference current into the vn diode, which feeds the vp diode through an nMOS of the same size.

The starving devices carry 2.3 times the current of the vn and vp diodes. The ring's own switches (12/0.15 um pMOS, 6/0.15 um nMOS) are made wide so that the starving devices, at L = 0.3 um for flicker noise, set the current even in the top band. The resistor-set current varies with the res_high_po corner, so at fixed settings ff runs about 1.5 times faster than ss.

The bench reports Kvco as the chord slope across the window, (f_high - f_low) / (vdd - 1 V), and Kvco/f as that slope over the mid-window frequency. The tuning curves are close to straight lines, so the local slope stays within about 10 % of the chord.

## Combiner

Each of ph and ph_b drives an input inverter, and a cross-coupled pair of a third of their strength joins the two outputs, so clk_out switches where ph and ph_b cross. A buffer and a 16/8 um driver follow. The complementary node carries a dummy buffer of the same size so that both latch nodes see the same load. clk_out drives the prescaler's clk, one sky130_fd_sc_hd__clkbuf_16 input and 100 fF of wire.

## Results

The oscillator bench (benches/osc.py) was run on the schematics at the three corners, with the prescaler schematic as the clk_out load. Power covers ring and combiner at the band and vctrl nearest 800 MHz. CPU time is for the whole bench on one thread.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| fmin_mhz (band 0, vctrl 0.5 V) | 263.7 | 206.5 | 359.3 | 400 max |
| fmax_mhz (band 15, vctrl vdd - 0.5 V) | 1027.1 | 879.2 | 1291.9 | 800 min |
| worst overlap_pct | 9.99 (bands 7 and 8) | 6.00 (bands 11 and 12) | 12.99 (bands 7 and 8) | 5 min |
| Kvco/f, bands 15 to 0 (per volt) | 0.225 to 0.246 | 0.211 to 0.242 | 0.230 to 0.245 | 0.20 to 0.25 |
| power_mw near 800 MHz | 2.49 (band 13) | 2.16 (band 15) | 2.97 (band 9) | 7 (ring 4, combiner and load 3) |
| duty_pct near 800 MHz, no mismatch | 49.5 | 50.0 | 48.8 | 46 to 54 |
| bench CPU time (s) | 392 | 454 | 612 | |

The overlap at ss is the figure closest to its limit, followed by fmin at ff. The keepers slowed the top bands more than the bottom ones, which lowered fmax by about 6 % and Kvco/f at ss in band 15 to 0.211.

## Start-up

The ring needs no initial condition. These runs were made at tt in band 15 with vctrl at 0.5 V. From the DC operating point the first clk_out edge comes at 2.8 ns and the period is steady from the first cycle. From an all-zero state (transient with uic) the bias first charges about 1.2 pF of starving gates, so regular edges begin after 5 ns and the period is within 1 % of its final value four cycles later. From a state with all six ring nodes high, edges begin at once and the period is within 1 % from the third cycle. In every case the two rings end in antiphase, with the rising edge of ph 17 ps from the falling edge of ph_b.

Start-up from the operating point is slower in the slow bands at ss. In band 9 at vctrl 0.5 V the first clk_out edge came at 4.0 ns, followed by one period 40 % short of the steady one.

## Oscillator bench

The bench runs one transient for each band. The band code is held by one sky130_fd_sc_hd__conb_1 tie cell a bit. The operating point is found with ph held low (.ic), so the ring starts from a full swing at the first time step and the first segment settles as fast as the others. The bench's own vctrl source steps from the bottom to the middle and then the top of the window, and each step is measured 4 ns after it, over at least eight cycles. A reading whose periods spread by more than 1 % is rejected as unsettled. The time step gives 50 steps a cycle at the fastest frequency that the band reaches at any corner.

venfracsynth/osc.py holds the runs that the oscillator, duty-cycle and closed-loop benches use. preset() chooses the band for a target frequency from one run of the middle band and the measured band step, moves to a neighbour until the target lies in the middle 60 % of the band, finds vctrl on the parabola through the band's three readings, and checks the result with a run at vctrl and 100 mV either side. It returns the band, vctrl, the measured frequency (within 0.1 % of the target) and Kvco from the two side points. With the keepers in place a reading 4 ns after a step agrees with one 20 ns after it within 0.01 % (tt band 11, ss bands 0 and 14).

doc/plots/tuning.png shows the tt tuning curves. doc/plots/tuning.py regenerates it from the tuning.csv that the bench writes in its run folder.

## Duty-cycle bench

benches/duty.py tunes the ring to 800 MHz with preset() at the corner and mismatch sample that it is given. It then runs the same deck once more at that band and vctrl, with 200 steps a cycle, and reads the duty cycle of clk_out at vdd/2 over eight whole periods that begin 4 ns after the start. Both runs use one deck, so they draw the same mismatch sample, and the bench fails if the second run lands more than 0.5 % away from 800 MHz. The loads are those of the oscillator bench: the prescaler with mc low, one sky130_fd_sc_hd__clkbuf_16 input and 100 fF. No trim is applied. Beside duty_pct the bench prints the high time in ps and the duty cycle of ph, both of which mismatch moves.

The bench was run with eight mismatch samples at each corner.

| Corner | duty_pct | high_time_ps | ring_duty_pct (ph) | Bands used |
|---|---|---|---|---|
| tt | 49.12 to 50.15 | 614.2 to 626.8 | 47.40 to 48.81 | 12 to 14 |
| ss | 49.60 to 50.47 | 620.5 to 630.8 | 48.80 to 50.00 | 14 and 15 |
| ff | 48.45 to 49.70 | 605.5 to 621.2 | 46.62 to 48.32 | 8 to 10 |

The limit is 46 to 54 %. ph itself is up to 3.4 % below 50 % at ff, and the combiner, which switches where ph and ph_b cross, brings clk_out within 1.6 % of 50 %.
