# Divider

The divider is a pulse-swallow divider after A Low Power ADPLL Circuit Design, and The Implementation of Frequency Synthesizer, section 5.1.1. A divide-by-2/3 prescaler (section 5.2.2 of the same work) divides the oscillator clock, and a program counter and a swallow counter divide its output. Each division cycle contains P prescaler cycles, of which the first S divide by 3, so N = 2P + S with P from 4 to 8 and S of 0 or 1. Every flip-flop is the positive-edge TSPC flip-flop of section 4.2.4: a p-type latch, a precharged n stage and an n-type output latch, whose output is the complement of its input. Logic is merged into the first stage of the flip-flops, and static inverters supply the complements that the logic needs.

| Cell | Ports | Transistors | Contents |
|---|---|---|---|
| prescaler | clk mc out vdd vss | 28 | two flip-flops, one inverter, output buffer |
| counters (spice/counters.spice) | in p0 p1 p2 p3 s mc div vdd vss | 97 | the leaves below and estimated wire loads |
| counter_clock | in ck vdd vss | 4 | clock buffer for the three counter bits |
| counter_bit0 | ck p0 q1b q2b q0 q0b vdd vss | 17 | down-counter bit 0 with its load logic |
| counter_bit1 | ck p1 q0 q0b q2b q1 q1b vdd vss | 21 | down-counter bit 1 with its load logic |
| counter_bit2 | ck p2 q0 q0b q1 q1b q2b vdd vss | 23 | down-counter bit 2 with its load logic |
| counter_end | in s q0 q1b q2b mc div vdd vss | 32 | terminal-count flip-flops for div and mc |

## Prescaler

The first flip-flop holds a and computes a+ = not(a + c·mc). The second samples a, and the inverter after it gives c, which is a one clk period late. With mc low, a toggles and the prescaler divides by 2. With mc high, a runs 0, 0, 1 and it divides by 3. mc only acts in the state just after a falls, so it is sampled once a prescaler cycle, at the rising clk edge two periods after out rises. out is a through two inverters and rises on the clk edge that starts a prescaler cycle.

Every device of the two flip-flops is at or near minimum size. A first sizing about 1.5 times wider divided by 2 and by 3 up to 3 GHz at ss, as the minimum sizes do, so it gave nothing that the divider needs. The output stage is wide so that the edge of out does not move with the load that the counters present.

## Counters

The program counter is a 3-bit down-counter b. In state 001 (the terminal count) the next rising edge of in loads p[2:0], and in any other state it counts down. P = 8 loads 000, which counts through all eight states back to 001, so p3 is not used. P below 4 is not supported, because it would load a state at or next to the terminal count. The flip-flops hold the complements q0b, q1b and q2b, and inverters give q0, q1 and q2. The next state is:

| Flip-flop | Input to the flip-flop (sampled at the rising edge of ck or in) |
|---|---|
| bit 0 | b0' + b1'·b2'·p0 |
| bit 1 | b1·b0 + b1'·(b0' + b2'·p1) |
| bit 2 | b2·(b1 + b0) + b2'·b1'·(b0' + p2) |
| div | b2'·b1'·b0 |
| mc | b2'·b1'·b0·s |

The div flip-flop and the mc flip-flop sample the terminal count at the load edge. div is therefore high during the first prescaler cycle of each division cycle, and mc is high during the same cycle when s is set, which is the swallow counter for S of 0 or 1. Both leave through static inverters. mc has two clk periods from the rising edge of out to reach the prescaler.

The rising edge of div follows the clk edge through the prescaler, its output stage and the div flip-flop, and every one of them makes the same transition in every division cycle. The three counter bits, whose switching does depend on P, are clocked through counter_clock, so their load is hidden from the clock of the div flip-flop.

The inverters that give q0, q1 and q2 have a pMOS of L = 0.5 um. A complement rises only after the clock edge that made its flip-flop output fall, and through a fast inverter it could turn on a stage-1 pull-down of another flip-flop while that flip-flop's precharged node is still being discharged. The long pMOS slows that rise well past the discharge. This costs speed at ss, where it sets the highest clock frequency.

## Loading of p and s

p and s are sampled at the rising edge of in that raises div, which comes about 100 ps before div rises at tt. They are read only in state 001, the last prescaler cycle of a division cycle. In every other state each term that holds p or s is masked by b0' or by the terminal count. p and s must therefore be stable from two clk periods before a rising edge of div until that edge, and any change outside this window has no effect. The cycle that starts at a rising edge of div divides by the p and s present at that edge. When the logic changes p and s 2 to 8 ns after div rises, they settle 12 ns before the next rising edge of div in lock, at least 7 ns before the window opens.

## Start-up

Every counter state lies on the count sequence, and every state of the prescaler enters its divide cycle within two clk periods. The counter reaches 001 within eight prescaler cycles from any state, so the first rising edge of div comes within 24 clk periods, and the division cycle that it starts is correct. A rising edge of div can appear in the first clk period, and the cycle that it bounds can be wrong, when the div flip-flop itself starts in the wrong state. Sixteen runs at 800 MHz with the 15/16 alternation (8 at tt, 4 at ss and 4 at ff) started from random levels on 30 state and internal nodes, with the bench's deck and initial conditions. In 5 of them div rose in the first clk period and the cycle that followed was wrong. In all of them the first edge after that came within 17 clk periods, and every later division cycle had the programmed ratio. These runs are not part of the bench, which starts from the DC operating point.

## Bench

benches/divider.py drives clk through 50 ohm and a sky130_fd_sc_hd__inv_8 with 30 fF of wire, which gives edges of 50 ps (rise) and 20 ps (fall) at tt. div drives a sky130_fd_sc_hd__inv_2 and 4 fF, standing in for the DTC input. p and s come from sky130_fd_sc_hd__buf_1 cells driven by an XSPICE sequencer that is clocked by div and changes them a set lag after each of its rising edges, so every division cycle follows the loading rule above. The bench counts the clk edges between consecutive rising edges of div and compares each count with 2P + S read from p and s at the edge that started the cycle. It makes these runs:

- 800 MHz, 200 steps a clk period, lag 3 ns: N = 8, 8, 9, 15, 16, 16, then 15 and 16 alternating. It gives the count errors, the delay from clk to div, the spread of that delay, and the divider's supply power over the two N = 16 cycles.
- 200 MHz, lag 3 ns: N = 8, 9 and 16, which hold the dynamic nodes longest, below the slowest band of the ring.
- 1.5, 2.0 and 2.5 GHz, lag 2.5 clk periods: every N from 8 to 16 once, stopping at the first frequency with a wrong cycle. fmax_mhz is the highest frequency that passed, so 2500 means at least 2.5 GHz.

Power covers the prescaler and counters only. The clk input's own charge is drawn from the combiner.

## Results

The bench was run on the schematics at the three corners and at two crossings, slow and cold (ss, 1.71 V, -40 C) and fast and hot at low supply (ff, 1.71 V, 125 C). The tt, ff-hot and ss-cold runs used the bench as it stands. The ss and ff runs used an earlier form with 3.0 GHz at the top of the sweep, and at ss every ratio at 200 MHz. tt also passed 3.0 GHz in that earlier form. Every count was right in every run.

| Figure | tt | ss | ff | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| count_errors at 800 MHz (11 cycles) | 0 | 0 | 0 | 0 | 0 |
| slow_count_errors at 200 MHz | 0 | 0 | 0 | 0 | 0 |
| fmax_mhz, highest passing point of the sweep | 2500 (3000 earlier) | 2000 | 3000 | 2000 | 2500 |
| Needed: 1.2 times the ring's fastest band (MHz) | 1313 | 1124 | 1652 | | |
| div_delay_ps, clk to div | 305.7 | 424.6 | 227.6 | 419.8 | 277.2 |
| div_delay_spread_ps over N = 8, 9, 15, 16 and the alternation | 0.66 | 0.85 | 0.49 | 0.69 | 0.69 |
| prescaler_delay_ps, clk to out | 211.2 | 289.4 | 155.0 | 296.4 | 188.4 |
| power_mw at 800 MHz, N = 16 | 0.136 | 0.127 | 0.146 | 0.116 | 0.132 |
| First rising edge of div (clk periods from the start) | 14 | 14 | 14 | 14 | 14 |

The ring's fastest bands are those of its oscillator bench. The power is well inside the divider's share of 2 mW. Runs outside the bench, with the same circuit and clock driver, failed at 3.5 GHz at tt, where div stopped rising, as it does at 2.5 GHz at ss. At ss the slow complement inverters set this limit, since the same counters with plain inverters still divided correctly at 2.5 GHz. The delay spread lies within the interpolation error of 200 steps a clk period.

CPU time on one thread for the whole bench is 216 s at tt on a lightly loaded machine. The earlier form took 220 to 370 s, and the figure rises by up to a half when other jobs load the machine. The divider adds 125 transistors to the closed loop, of which the 28 of the prescaler switch at the clk rate.
