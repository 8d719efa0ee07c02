# Ring oscillator and combiner

The oscillator is a three-stage pseudo-differential current-starved ring. Two inverter rings run in antiphase and weak cross-coupled inverters in every stage hold them complementary. A bias leaf turns vctrl and the band code into two starving voltages, vn and vp, that every stage mirrors. The band code also switches a MIM bank on each of the six ring nodes. The combiner squares ph and ph_b into the rail-to-rail clk_out. A higher vctrl and a higher band both give a higher frequency.

| Cell | Ports | Contents |
|---|---|---|
| ring (spice/ring.spice) | vctrl band0 band1 band2 band3 ph ph_b vdd vss | one ring_bias, three ring_stage, six ring_bank, estimated wire loads |
| ring_bias | vctrl band0..band3 vn vp bandb0..bandb3 vdd vss | V-to-I, band current legs, vn and vp diodes, band inverters |
| ring_stage | in in_b out out_b vn vp vdd vss | two starved inverters and two starved coupling inverters |
| ring_bank | node bandb0..bandb3 vss | four binary MIM bits with their switches |
| combiner | ph ph_b clk_out vdd vss | input inverters, cross-coupled latch, two-stage driver |

## Band structure

The frequency of a starved ring follows I/C. A bank of binary MIM bits alone gives steps that grow with frequency, and binary current legs alone give steps that shrink. The band code k therefore switches both, in opposite sense:

- The starving current is proportional to 16 + k units, from a fixed 16-unit leg and four binary legs in ring_bias.
- The node capacitance is C0 + (15 - k) Cu. C0 is the device and wire capacitance of the node (about 50 fF, judged from the band steps), and Cu is one 1.1 x 1.1 um MIM bit (about 3.1 fF).

The current step shrinks as k rises while the capacitance step grows, so their product steps almost geometrically, by 8 to 9 % a band at tt. The bank bits are connected to vss through nMOS switches whose width scales with the bit, and they are in circuit while their band bit is low. The current legs are switched in the bias leaf only. The stages see the band through vn and vp, so every starving device keeps one size.

## V-to-I and oscillator gain

vctrl drives an nfet_01v8_lvt (4 x 10/0.5 um) with a 63 kΩ res_high_po in its source. The lvt device is needed because the threshold of nfet_01v8 (0.62 to 0.67 V) lies above the bottom of the control window. Its drain is the reference node vq, a diode of eight pfet_01v8_lvt units (1/0.5 um). The lvt diode holds vq near 1.1 V, so the transconductor stays saturated up to the top of the window at every corner. A 35 kΩ res_high_po from vq to vss adds a fixed current about five times the control current at mid window. The ratio of the two resistors sets Kvco/f, so Kvco/f moves little with process. The pMOS legs copy the reference current into the vn diode, which feeds the vp diode through an nMOS of the same size.

The starving devices carry 2.3 times the current of the vn and vp diodes. The ring's own switches (12/0.15 um pMOS, 6/0.15 um nMOS) are made wide so that the starving devices, at L = 0.3 um for flicker noise, set the current even in the top band. The resistor-set current varies with the res_high_po corner, so at fixed settings ff runs about 1.5 times faster than ss.

The bench reports Kvco as the chord slope across the window, (f_high - f_low) / (vdd - 1 V), and Kvco/f as that slope over the mid-window frequency. The tuning curves are close to straight lines, so the local slope stays within about 10 % of the chord.

## Combiner

Each of ph and ph_b drives an input inverter, and a cross-coupled pair of a third of their strength joins the two outputs, so clk_out switches where ph and ph_b cross. A buffer and a 16/8 um driver follow. The complementary node carries a dummy buffer of the same size so that both latch nodes see the same load. clk_out drives the prescaler's clk, one sky130_fd_sc_hd__clkbuf_16 input and 100 fF of wire.

## Results

The oscillator bench (benches/osc.py) was run on the schematics at the three corners, with a 10 fF stand-in for the prescaler input because the prescaler netlist did not yet exist. Power covers ring and combiner at the band and vctrl nearest 800 MHz. CPU time is for the whole bench on one thread.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| fmin_mhz (band 0, vctrl 0.5 V) | 268.3 | 209.8 | 364.1 | 400 max |
| fmax_mhz (band 15, vctrl vdd - 0.5 V) | 1094.4 | 937.0 | 1376.7 | 800 min |
| worst overlap_pct (bands 14 and 15) | 10.4 | 6.1 | 14.2 | 5 min |
| Kvco/f, bands 15 to 0 (per volt) | 0.227 to 0.246 | 0.215 to 0.243 | 0.230 to 0.244 | 0.20 to 0.25 |
| power_mw near 800 MHz | 2.51 (band 12) | 2.18 (band 14) | 2.92 (band 9) | 7 (ring 4, combiner and load 3) |
| duty_pct near 800 MHz | 49.5 | 50.0 | 48.8 | 46 to 54 |
| bench CPU time (s) | 243 | 192 | 341 | |

The overlap at ss between bands 14 and 15 is the figure closest to its limit. Duty cycle under mismatch has not been simulated, and the combiner's 1.2 % offset at ff leaves less room there than at the other corners.

The ring frequency creeps up by about 0.1 % over a few tens of nanoseconds after a start or a vctrl step. The likely cause, not yet confirmed, is the bottom plate of each bank capacitor whose switch is off, which floats and settles slowly while the drain junction rectifies the ring swing. The bench reads each vctrl level 4 ns after its step, which is close enough for the range and overlap figures. preset() waits 20 ns before each reading to stay within its 0.1 % tolerance. A weak pull-up on each switch node would hold that plate and has not been tried.

## Start-up

The ring needs no initial condition. These runs were made at tt in band 15 with vctrl at 0.5 V. From the DC operating point the first clk_out edge comes at 2.8 ns and the period is steady from the first cycle. From an all-zero state (transient with uic) the bias first charges about 1.2 pF of starving gates, so regular edges begin after 5 ns and the period is within 1 % of its final value four cycles later. From a state with all six ring nodes high, edges begin at once and the period is within 1 % from the third cycle. In every case the two rings end in antiphase, with the rising edge of ph 17 ps from the falling edge of ph_b.

## Oscillator bench

The bench runs one transient for each band. The band code is held by one sky130_fd_sc_hd__conb_1 tie cell a bit. The bench's own vctrl source steps from the bottom to the middle and then the top of the window, and each step is measured 4 ns after it, over at least eight cycles. The time step gives 50 steps a cycle at the fastest frequency that the band reaches at any corner.

venfracsynth/osc.py holds the runs that both this bench and the closed-loop bench use. preset() chooses the band for a target frequency from one run of the middle band and the measured band step, moves to a neighbour until the target lies in the middle 60 % of the band, interpolates vctrl, and checks the result with a run at vctrl and 100 mV either side, each read 20 ns after its step. The wide step keeps the slow drift described above from inflating Kvco. It returns the band, vctrl, the measured frequency (within 0.1 % of the target) and Kvco from the two side points.

doc/plots/tuning.png shows the tt tuning curves. doc/plots/tuning.py regenerates it from the tuning.csv that the bench writes in its run folder.
