# Logic

The logic is synthesisable SystemVerilog in rtl/, with venfracsynth_logic as its top. It runs in two clock domains. The clk_ref domain, clocked by the 50 MHz reference, holds the register port, the start-up sequencer with the band search and lock detection, and the monitor search. The fb domain is clocked by the DTC output, so the DTC code changes only after its edge has left the DTC. It holds the accumulator, the high-pass of the residue, the sign-LMS on the DTC gain and the offset loop on the sense trim. The fb domain runs through the band search, because the counters take P and S from the accumulator while the search counts fb.

| Module | Domain | Contents |
|---|---|---|
| venfracsynth_logic | both | top, crossings between the domains |
| registers | clk_ref | register port, channel checks, preset requests |
| sequencer | clk_ref | start-up, band search, lock, loss of lock, acquisition time-out |
| monitor_search | clk_ref | swapped successive-approximation search of the duty monitor |
| fb_domain | fb | accumulator, high-pass, sign-LMS, cal_fail, offset loop, sign capture |
| accumulator | fb | first-order accumulator and the DTC code |
| edge_counter | fb to clk_ref | Gray count of fb edges |
| handshake | either way | toggle handshake for a word |
| synchronizer, reset_synchronizer | either | two-stage synchronisers |

## Ports

| Port | Direction | Bits | Function |
|---|---|---|---|
| clk_ref | in | 1 | reference clock from refbuf |
| reset_n | in | 1 | asynchronous reset, active low, released through a synchroniser in each domain |
| fb | in | 1 | DTC output, clock of the fb domain |
| sign | in | 1 | sense flip-flop output, high when fb rose before the sampling edge |
| mon_cmp | in | 1 | StrongARM latch output of the duty monitor |
| reg_write | in | 1 | write strobe, sampled on the rising edge of clk_ref |
| reg_address | in | 4 | register address |
| reg_write_data | in | 17 | write data |
| reg_read_data | out | 17 | read data of the addressed register, combinational |
| en | out | 1 | bias enable |
| hold | out | 1 | holds the PFD's up and dn low |
| preset | out | 1 | ties vctrl to the mid-window divider |
| band | out | 4 | ring band |
| icp | out | 3 | pump current code |
| p, s | out | 4, 1 | program and swallow counts of the divider, N = 2P + S |
| code | out | 8 | DTC code |
| gain | out | 9 | DTC gain code |
| trim | out | 8 | sense trim code |
| mon_en | out | 1 | monitor bias, high only during a reading |
| mon_swap | out | 1 | swaps the clock phases at the monitor's integrators |
| mon_dac | out | 6 | monitor offset DAC |
| mon_start | out | 1 | high resets the integrators, its rising edge fires the latch |

## Registers

A write takes effect at the rising edge of clk_ref on which reg_write is high. Reads are combinational from reg_address.

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | ctrl | 4:0 | 0 | enable (0), lms_en (1), mon_en (2), mon_start (3), manual (4) |
| 1 | nint | 3:0 | 15 | integer part, 8 to 15 |
| 2 | frac | 16:0 | 64225 | F = frac / 2^16, 0 to 2^16 |
| 3 | band | 3:0 | 0 | writes the band used in manual mode, reads the band in use |
| 4 | icp | 2:0 | 2 | pump code |
| 5 | gain | 8:0 | 96 | writes the gain preset, reads the gain code in use |
| 6 | trim | 7:0 | 128 | writes the trim preset, reads the trim code in use |
| 7 | mon_window | 13:0 | 48, 80 | low limit (6:0) and high limit (13:7) of mon_code, 46 to 54 % |
| 8 | status | 13:0 | 0 | read only, see below |

| status bit | Name | Meaning |
|---|---|---|
| 0 | locked | the sequencer is in lock |
| 1 | lost | lock was lost since the last channel write or enable |
| 2 | cal_fail | the gain code rested at 0 or 511 for 2^14 consecutive LMS updates |
| 3 | acq_fail | three acquisitions in a row failed to lock |
| 4 | bad_setting | the last write of nint or frac was refused |
| 5 | mon_done | a monitor reading has finished |
| 6 | mon_flag | mon_code of the last reading lies outside mon_window |
| 13:7 | mon_code | result of the last reading |

The whole write word is checked, so nint must lie between 8 and 15 and frac must not exceed 2^16. A refused write keeps the old value, sets bad_setting and does not disturb the loop. The next accepted write of nint or frac clears bad_setting. Any accepted write of nint or frac while enable is set restarts the sequence from any state, and the gain in use moves with the oscillator period when the new channel reaches the fb domain (fb domain, below). A gain preset applies at the channel that is enabled, and a gain written after a channel write replaces the moved gain. The ctrl bit mon_start reads back as busy while a reading runs, and a write of mon_start starts a reading only if mon_en is set in the same write. lms_en enables the LMS and the offset loop together, and both run only while locked. Clearing enable resets the fb domain, so gain and trim return to their last presets.

A write of gain or trim sends one preset word across to the fb domain with a select bit for each field. The fb domain loads the selected field and reloads the other with its present code, so a trim write drops the LMS fraction below one gain code and nothing more. gain and trim read back the codes in use through a second handshake that runs continuously.

## Start-up sequencer

| State | en | hold, preset | Leaves when |
|---|---|---|---|
| OFF | 0 | 1 | enable is set |
| LOAD | 1 | 1 | the channel has crossed to the fb domain and the wait is over (256 cycles after enable, 192 after any other restart, at most 1024) |
| SETTLE | 1 | 1 | 8 cycles after each band change |
| COUNT | 1 | 1 | 128 cycles of counting fb |
| ACQUIRE | 1 | 0 | three 64-cycle windows in a row count 64 fb edges, or 4096 cycles have passed |
| LOCKED | 1 | 0 | the running difference of fb and reference edges exceeds two |
| FAILED | 1 | 1 | a channel write or enable cleared |

At each restart LOAD copies nint and frac into shadow registers and sends them to the fb domain, and the accumulator changes channel at one fb edge. The wait in LOAD lets the preset pull vctrl to mid-window. The preset pulls an empty filter to within 35 mV of mid-window in 3.4 us at tt, which suggests a time constant near 1 us, so 192 cycles (3.84 us) should leave about 25 mV of a start at a rail. This is an estimate, not a run.

The band search counts fb over 128 reference cycles with preset and hold high. Four binary trials set one band bit each, from band 8 down, and keep the bit when the count is below 128. The band next to the last trial is then counted, above it when the last trial was slow and below it when it was fast, and the band whose count lies nearer 128 is kept, the lower one on a tie (DR-5). The band settles for 8 cycles with hold still high before preset and hold are released (DR-11). In manual mode the search is skipped and the band register is used.

Lock is declared after three 64-cycle windows in a row count exactly 64 fb edges. From lock on, the difference between fb and reference edges is kept as a running total, and a difference of more than two sets lost and restarts the search (DR-8). An acquisition that has not locked within 4096 cycles restarts the search, and the third failure in a row sets acq_fail and holds the loop with preset and hold high. Lock clears the attempt count.

fb is counted by an 8-bit Gray counter in its own domain. The count is captured on the falling edge of clk_ref and synchronised by two flip-flops on the rising edge. In lock the fb edges sit on the rising reference edge, so a count taken on that edge would read one edge more or less from cycle to cycle and no window would read 64 for long.

## fb domain

rtl/accumulator.sv adds frac to a 16-bit residue at every rising edge of fb. The carry sets the modulus of the divider, N = nint + carry, split as N = 2P + S. The DTC code is the top byte of the residue from before the update. The counters load P and S at the div edge, a DTC delay before the fb edge that clocks the accumulator, so the division cycle ending at div edge k takes its modulus from the carry set at fb edge k-2. Its edge is early by the residue r(k-2) times one oscillator period, and fb edge k-1 writes exactly that residue into the code. A code one stage earlier would leave the whole sawtooth of F·Tvco at the phase detector. frac is 17 bits wide, so frac = 2^16 gives a carry on every cycle and N = 16.

The other rules are shared exactly with the model's replica (venfracsynth.model.FbLogic):

- The residue is r(k) = code(k) - 128, where code(k) is the code applied to fb edge k.
- The high-pass gives h(k) = (r(k) - r(k-1)) + h(k-1) - (h(k-1) >>> 2) in 12 bits, which cannot overflow.
- The sign s(k) of edge k is captured on the falling reference edge after it and used at fb edge k+1 together with h(k).
- The sign-LMS updates only on fractional channels (frac other than 0 and 2^16), with the LMS enabled and |h(k)| above 24. The 23-bit weight g rises by 2^9 when s(k) equals (h(k) > 0) and falls by 2^9 otherwise, saturating at 0 and 2^23 - 1, and the gain code is g[22:14].
- cal_fail is set on the 2^14-th consecutive LMS update whose new gain code is 0 or 511, and stays set until reset or a preset load.
- A channel that arrives from the clk_ref domain (arrived high on its first edge) moves the weight on the edge after by 2^10 (L(N') - L(N)), saturating at 0 and 2^23 - 1, where N' is the channel before and N the new one. L is round(3392 ln n) at the integer ratios n = 8 to 16, interpolated linearly over frac[15:8] and registered on every edge, so the gain code moves by 212 ln(N'/N) within half a code. The move clears the count of updates at a rail, leaves cal_fail as it is and takes the place of that edge's LMS update. The first channel after reset or enable leaves the preset alone. The log is registered because the table, the product and the move missed setup by 2.26 ns at the slow corner in one period (doc/failures/logic-retune-setup.md).
- The offset loop sums s as +1 or -1 over windows of 256 fb edges. At the end of a window a sum of +16 or more lowers trim by one (an earlier sampling edge), and a sum of -16 or less raises it, saturating at 0 and 255.

After reset the high-pass starts from r = -128 and h = 0, and gain and trim take their presets on the first fb edge. While load is high they take the presets on every edge. Integer channels leave the gain untouched, so the static sense offset cannot drive it into a rail (DR-3).

The threshold of 24 on |h| matters when F lies within 6/256 of 0 or 1, F = 0.98 included. The residue then ramps by 6 codes an edge or less and wraps every 43 edges or more, a pattern of 1.2 MHz or less, which the 2 MHz loop follows. Along the ramp h settles at four times the step or less and the phase error carries only the offset loop's dither, so those edges are left out and the gain is trimmed on the edges just after each wrap, where |h| is large. At F = 1/128 one edge in sixteen updates, at F = 0.98 one in seven, at F = 0.30 seven in ten and at F = 0.5 every edge. cal_fail counts updates, so it follows 2^14 updates after the gain reaches a rail, about 117 000 edges at F = 0.98 and 2^18 at F = 1/128. doc/failures/logic-lms-slow-residue.md gives the rules tried.

### Gain at a channel change

The DTC's full scale must follow the oscillator period, so a channel change from 799 to 402.5 MHz needs 15.98/8.05 = 1.985 times the full scale, and the way back its inverse. Left where the LMS had it, the gain is 49 % short at 402.5 MHz, where the LMS moves it by 1/32 of a code an update, and the spur stays at -29 to -37 dBc 200 us after the write (DR-28). Back at 799 MHz it is 95 to 97 % long, the LMS updates only after each wrap, and the spur stays near -2 dBc (model runs on the extracted DTC, table below). The fb domain therefore moves the gain with the period when a channel arrives. It works in the log of the full scale, because the gain DAC's full scale is close to exponential in the code.

The DAC's unit-count law, (230 + g)/(741 - g), rises by 0.41 to 0.57 % a code, and most steeply at the ends. The extracted DTC's own full scale moves by 145 codes at tt, 156 at ss and 136 at ff for the change of period between 799 and 402.5 MHz, 211, 228 and 198 codes a neper. A constant 212 codes a neper lies inside that spread and needs a table of nine logs and one 8 by 9 bit product, where the law needs a division. In the model runs below it left the gain within 4.9 % after every write, and it met -40 dBc 200 us after every write at every corner.

| Model, 799 to 402.5 MHz and back, extracted DTC (worst DAC sample at tt and ss) | tt | ss | ff |
|---|---|---|---|
| Gain error after the write, down and up (%) | +0.3, -0.2 | -4.9, +4.3 | +4.7, -4.6 |
| Spur over the 4096 cycles before 200 us, down and up (dBc) | -49.5, -47.0 | -54.2, -50.3 | -54.4, -49.1 |
| The law: gain error after the write (%) | +8.5, -5.8 | +2.6, -2.5 | +13.5, -10.6 |
| The law: spur before 200 us (dBc) | -49.5, -47.0 | -51.8, -50.3 | -55.6, -52.2 |
| Gain left alone: spur before 200 us (dBc) | -36.0, -2.3 | -34.2, -3.4 | -39.6, -1.7 |

The runs are `python3 -m venfracsynth.model channel PARAMS [period | law | none]` (doc/model.md, Channel change), one process a run, on the params.json of the model bench's runs at tt, ss and ff in a whole sign-off run of signoff/venfracsynth.toml (extracted DTC, the present ring and pump). Each figure is from the model, not the RTL, though the model's replica moves the weight bit for bit as the RTL does. The way up to 799 MHz sets the worst figures, because there the LMS updates only after each wrap and a gain error shows as a spur near 1 MHz inside the loop's bandwidth. A larger LMS step that shrinks as the gain converges was not built, because the moved gain meets the spur limit at every corner and the LMS step also sets the dither of the gain code at 799 MHz (doc/failures/model-lms-dither.md).

The constant follows the drawn DTC. It was 256 codes a neper while the DTC's starving sources were 2/0.3 um, whose extraction moved by 246 to 260 codes a neper. The larger sources of the present drawing follow the gain DAC's current more closely, and a whole sign-off run left the gain 12 to 22 % off after the writes with 256 and the spur at -25.6 dBc 200 us after the way back at ff (doc/failures/logic-channel-gain-constant.md).

The fb_domain module is also the logic of the transistor loop's d_cosim, which ties arrived low and steps frac directly.

| fb_domain port | Direction | Bits | Function |
|---|---|---|---|
| fb | in | 1 | clock |
| clk_ref | in | 1 | falling edge captures sign |
| reset_n | in | 1 | asynchronous reset, released on the second fb edge |
| nint, frac | in | 4, 17 | channel, changed only between fb edges |
| sign | in | 1 | sense flip-flop output |
| lms_en, offset_en | in | 1, 1 | synchronised inside, two fb edges of latency |
| gain_preset, trim_preset | in | 9, 8 | presets |
| load | in | 1 | synchronous to fb; high makes gain and trim take the presets |
| arrived | in | 1 | synchronous to fb; high for the first edge of a new channel on nint and frac, and the edge after it moves the gain with the period |
| p, s, code | out | 4, 1, 8 | divider counts and DTC code |
| gain, trim | out | 9, 8 | DTC gain code and sense trim code |
| cal_fail | out | 1 | calibration failure |

## Monitor search

A reading starts from a ctrl write with mon_en and mon_start set. mon_en rises, and mon_start stays high for three cycles (MON_SETTLE_CYCLES) while the monitor's bias settles and its integrators are held in reset. Each comparison then integrates for one reference cycle with mon_start low (the parameter MON_INTEGRATE_CYCLES, 1 to 4; one, because the monitor's transistor bench could not read with two within its CPU budget, DR-30), and the monitor fires its latch one clk period after the first clk rise that follows the rising edge of mon_start. The logic takes mon_cmp at the end of that cycle, while the integrators reset again. A high mon_cmp means that the duty seen by the integrators lies above the offset DAC's point, and the bit under trial is kept. Six comparisons with mon_swap low give c1 and six with mon_swap high give c2. mon_code = c1 - c2 + 64, the duty is 34 % + 0.25 % × mon_code, and mon_flag is set when mon_code lies outside mon_window (DR-9). A reading takes 27 reference cycles (0.54 us), and mon_en falls with mon_done.

## Clock-domain crossings

| Signal | From, to | Crossing |
|---|---|---|
| reset_n | pin, both | reset synchroniser in each domain, asynchronous assertion |
| nint, frac shadows | clk_ref, fb | toggle handshake, loaded at each restart; its valid strobe is arrived |
| gain and trim presets | clk_ref, fb | toggle handshake with a select bit for each field |
| gain and trim in use | fb, clk_ref | toggle handshake, repeated continuously |
| lms_en and offset_en (lms_en and locked, registered) | clk_ref, fb | two-stage synchroniser |
| cal_fail | fb, clk_ref | two-stage synchroniser |
| fb edge count | fb, clk_ref | Gray code captured on the falling clk_ref edge, then two stages |
| sign | sense flip-flop, fb | captured on the falling clk_ref edge, read by the next fb edge |

A handshake's source holds its word until the acknowledge returns, so the destination never copies a changing word. The sequencer does not start the search before the channel has arrived, and a second restart during a transfer waits for it.

The sense flip-flop's output settles one ref-to-sign delay after the reference edge (0.58 ns at ff to 1.18 ns at ss), and in lock the fb edge lies within tens of picoseconds of that same edge. A register clocked by fb would take the sign of the present edge or of the one before depending on the corner, and at F = 0.5 a slip of one edge inverts every product of the LMS (DR-13). The capture register on the falling reference edge removes the race. The path from it to the fb domain must be constrained as a half-period path (10 ns less the clock skew between the reference and fb trees), and the path from the sign pin to the capture register has the same half period.

## Synthesis

`make synth` runs tools/synth.tcl in Yosys with read_slang on every file in rtl/ except the d_cosim wrappers. It synthesises venfracsynth_logic flattened, fails if any latch remains or if `check` reports a problem, maps to sky130_fd_sc_hd at tt without the low-power and probe cells, writes build/synth/venfracsynth_logic.v and prints the cell count. The only warnings in the log are ABC's notes on a combinational network and on multi-output cells.

### Flow

`make flow` takes the same sources through the kit's stock OpenROAD flow to a routed layout on sky130hd, timed at the slow and fast corners with a 5 % derate, and `make logic` runs it after the bench. Its settings, the constraints with the reason for each timing exception (the half-period sign path among them), and its slack, violations, area and power are in doc/flow.md.

## Bench

benches/logic.py (`make logic`, and the bench logic of signoff/venfracsynth.toml with no corners) runs the reset test and then the cocotb cases in one Icarus run, and prints reset_unknowns, failures and cases. A case that fails counts in failures. The bench exits non-zero when Icarus or cocotb cannot build or run, when the results file is missing or unreadable, or when the reset test does not report.

The reset test (tests/logic/reset_tb.sv) pulses reset_n low with both clocks running and counts the output bits that are X or Z while reset is held and 20 cycles after its release, with reg_read_data read at all 16 addresses each time (642 bits).

The cocotb bench (tests/logic/cases.py, tests/logic/harness.py) closes the logic around the model's per-edge plant (venfracsynth.model.Plant) with the block parameters of a corner from tests/cases/params_tt.json, params_ss.json or params_ff.json. clk_ref is generated in the testbench with rising edges at k × 20 ns. The plant gives each divider edge from the modulus read after the fb edge before last and each fb edge from the DTC code read after the last one, as the accumulator section describes. Each fb edge is paired with a reference edge as the tri-state detector pairs them, so edges that arrive while the other input is awaited are swallowed and nothing is paired while hold is high. sign takes each comparison's decision one ref-to-sign delay of the corner after the reference edge, and falls to 0 for a reference edge without an fb edge in time. fb does not run while en is low, because the DTC takes its current from the bias block. The cold start begins from vctrl at the bottom of the control window, the lowest point of the band table. Outside the control window the plant's pump and ring follow their measured currents and frequencies (doc/model.md), so vctrl can leave the window only as far as the real pump takes it. The monitor cases answer each latch decision from a model of the integrators and latch with an offset (tests/logic/monitor_model.py).

| Case | Shows |
|---|---|
| cold_start_tt, _ss, _ff | lock at 15.98 from enable with each corner's band table, the band nearest the target at the preset, five or six band settings with hold high, vctrl inside the window, output frequency within 10 ppm, phase error spread under 40 ps |
| band_edges_ss, _ff | targets just under the upper band and just over the lower band of an adjacent pair, each kept in the nearer band (DR-5) |
| lms_098_gain_high_offset_high, lms_098_gain_low_offset_low | F = 0.98 from +10 % gain with +60 ps sense offset and from -10 % with -60 ps: mean gain error of the last 2048 edges within 0.5 % and the decision point within 3 ps of the pump's zero after 20000 cycles (DR-1, DR-2) |
| lms_030_gain_high_offset_low, lms_030_gain_low_offset_high | the same at F = 0.30 with the offsets the other way |
| lms_1_64_gain_high_offset_high, lms_1_128_gain_low_offset_low, lms_127_128_gain_high_offset_high | the same at F = 1/64, 1/128 and 1 - 1/128, residue patterns of 781 and 391 kHz, after 30000 cycles |
| sign_delay_ss, _ff | F = 0.5 from +5 % gain with the ref-to-sign delay and block parameters of ss and ff (DR-13) |
| integer_8_0, integer_16_0 | 2^16 cycles at 8.0 and 16.0 with +60 ps of sense offset: no cal_fail, the gain code never moves, lock held (DR-3, DR-10) |
| drift_lost_relock | lock in manual mode 20 mV under the top of a band's window, manual cleared. Every band is then slowed over 2048 cycles until the band reaches only 1 % above the channel at the highest vctrl that the pump holds: lock held in the same band within 10 ppm, with vctrl between the window's top and that vctrl. A further 2 % over 2048 cycles: lost, a new search and lock in another band (DR-8) |
| acquisition_fails | every band too slow for 16.0: acq_fail after three released attempts, hold high afterwards (DR-8) |
| dtc_short_of_period | DTC full scale scaled so that gain 511 falls 30 % short of one period: the gain reaches 511 and cal_fail follows 2^14 to 1.01 × 2^14 LMS updates later, counted on the fb domain's update signal |
| channel_change_799_402 | from lock at 799 MHz with the LMS on, nint = 8 and frac = 3277 (402.5 MHz), then back: every channel that reaches the fb domain after the first moves the weight exactly as the model's replica does, the gain after the writes lies within one code of the old gain plus 212 ln(N'/N), lock follows with no cal_fail, and 8000 cycles later the output is within 10 ppm, the phase error spread under 40 ps and the mean gain error of the last 2048 edges within 0.5 % (DR-28) |
| refused_writes | nint 7 and 16 and frac 2^16 + 1 while locked: refused, flagged, registers unchanged, no restart |
| channel_written_twice | from lock at 15.98, nint = 8 and 250 cycles (5 us) later frac = 32768, the second write landing in the band search: lock at 425.0 MHz (DR-20) |
| presets_written_in_lock | gain and trim writes while locked take effect without a restart |
| monitor_47, monitor_53 | swapped reading of 47 % and 53 % with latch offsets of +0.4 % and -0.6 %: the model's code exactly, no flag, 37 cycles of bias (DR-9) |
| monitor_outside_window, monitor_narrow_window | 56.6 % with the default window, and 47 % with a window of 48 to 52 %: flag set |

tests/test_logic_bench.py checks that the reset test passes, that a flip-flop left out of the reset is caught, that RTL which does not build fails the bench, that a case missing from or failing in the results counts as failed, that an unreadable results file fails, the monitor model's known answers, and that adding the two readings in place of c1 - c2 + 64 fails monitor_47. It also runs rtl/fb_domain.sv in Icarus against the model's replica (venfracsynth.model.FbLogic) on the same captured signs over 69 000 fb edges of twenty channels, with random and steered signs that reach the threshold's edges, the integer channels and cal_fail, and channels arriving at every nint from 8 to 15 and at frac = 2^16, which move the gain into both rails. It requires the same p, s, code, gain, trim and cal_fail after every edge. The fb domain with the LMS on every nonzero h, as before the threshold, with the gain moved against the period, or with the first channel after reset moving the preset, must fail that comparison.

Slips were planted on copies of the RTL, each copy marked as a deliberate test bug, and the cases named below were run on each with the committed parameters. The first row is `python3 benches/logic.py` in a copy of the committed project with the patch applied, run on the present RTL and parameter files, while the same command in the project reports no failure. The other rows come from runs made before the LMS threshold and the plant's limits. The cases that caught them:

| Slip | Cases run | Caught by |
|---|---|---|
| DTC code taken from the residue after the update (no one-stage delay), tests/faults/dtc_code_stage.patch | all 27 | 14: cold_start_tt, _ss, _ff (spread 1409 to 1421 ps), the seven LMS cases and sign_delay_ss, _ff (spread 1058 to 1611 ps), channel_change_799_402 (spread 2785 ps) and refused_writes (799.0143 MHz against 798.9998 MHz) |
| LMS correlating with the raw residue instead of h | lms_098_gain_high_offset_high, lms_1_64_gain_high_offset_high | lms_1_64_gain_high_offset_high (+67.6 % gain error); at F = 0.98 it converges as the high-pass does |
| sign captured by the fb edge | sign_delay_ss, sign_delay_ff | both (gain error +249 % and +175 %) |
| last trial kept without counting the neighbour | band_edges_ss, band_edges_ff | both |
| the two monitor readings added | monitor_47, monitor_53 | both |

## Results

The bench figures below come from the model's plant with the block parameters of tests/cases/params_tt.json, params_ss.json and params_ff.json (the present ring and pump from their schematics, the DTC from its extraction, doc/model.md). They are from one run of `python3 benches/logic.py` from the project's root on one core, on the RTL with the gain's move of 212 codes a neper at a channel change. The cell count is from one run of `make synth` on the same RTL.

| Figure | Value | Run |
|---|---|---|
| reset_unknowns | 0 of 642 bits | benches/logic.py |
| cases | 27 | benches/logic.py |
| failures | 0 | benches/logic.py |
| CPU, reset test and all cases | 91 s | benches/logic.py |
| Cells after synthesis | 2827, of which 569 flip-flops (9 on the falling clk_ref edge) | make synth |
| Area after synthesis | 29357 um^2 | make synth |

| Case | Result | Figures |
|---|---|---|
| cold_start_tt | pass | lock 1234 cycles after enable in band 12 (trials 8, 12, 10, 11, 12), vctrl 0.845 V, 798.9998 MHz, spread 7.8 ps |
| cold_start_ss | pass | band 15 (8, 12, 14, 15, 14, 15), vctrl 0.730 V, spread 11.0 ps |
| cold_start_ff | pass | band 9 (8, 12, 10, 9, 8, 9), lock after 1169 cycles, vctrl 0.888 V, spread 8.1 ps |
| band_edges_ss | pass | 448.97 MHz in band 8 at 0.768 V, 426.33 MHz in band 7 at 0.922 V |
| band_edges_ff | pass | 444.49 MHz in band 2 at 0.850 V, 420.75 MHz in band 1 at 1.004 V |
| lms_098_gain_high_offset_high | pass | +10.14 % to +0.12 %, within 0.5 % after 12804 edges, trim 76, decision -0.13 ps from the pump's zero |
| lms_098_gain_low_offset_low | pass | -9.98 % to +0.14 %, after 14253 edges, trim 185, -0.23 ps |
| lms_030_gain_high_offset_low | pass | +9.57 % to +0.04 %, after 19970 edges, trim 185, -0.23 ps |
| lms_030_gain_low_offset_high | pass | -10.08 % to +0.06 %, after 19970 edges, trim 76, -0.13 ps |
| lms_1_64_gain_high_offset_high | pass | +9.60 % to -0.13 %, after 12535 edges, trim 76, -0.13 ps |
| lms_1_128_gain_low_offset_low | pass | -9.93 % to -0.14 %, after 13942 edges, trim 185, -0.23 ps, spread 8.0 ps |
| lms_127_128_gain_high_offset_high | pass | +10.22 % to +0.16 %, after 29660 edges, trim 77, +0.97 ps |
| sign_delay_ss | pass | +4.68 % to +0.18 %, after 1232 edges |
| sign_delay_ff | pass | +4.44 % to -0.12 %, after 236 edges |
| integer_8_0 | pass | gain code 252 throughout, trim 76 |
| integer_16_0 | pass | gain code 106 throughout, trim 76 |
| drift_lost_relock | pass | 755.09 MHz locked in band 10 at 1.280 V, the pump holds up to 1.729 V, where band 10 runs 10.1 % above the channel. Drift -8.3 %: 755.0919 MHz at 1.679 V, still locked. A further -2 %: lost within 17 cycles, relocked 715 cycles later in band 13 at 0.744 V, 755.0918 MHz |
| acquisition_fails | pass | every band 40.6 % slow, acq_fail 14624 cycles after enable, three releases |
| dtc_short_of_period | pass | DTC scaled by 0.098, gain 511 from edge 15357, cal_fail seen 16388 updates (117053 edges) later |
| channel_change_799_402 | pass | 799.0 to 402.5 MHz: gain 106 to 252 (+0.65 %), relock 1169 cycles after the writes, +0.060 % mean gain error, within 0.5 % from the first edge after lock, spread 26.4 ps. 402.5 to 799.0 MHz: gain 251 to 105 (-0.46 %), relock 1169 cycles after the writes, +0.077 %, within 0.5 % from the first edge, spread 11.9 ps |
| refused_writes | pass | status 0x11 (locked, bad_setting) after each write, channel unchanged |
| channel_written_twice | pass | second write during the search, lock 1104 cycles later at 425.0000 MHz |
| presets_written_in_lock | pass | gain 120 and trim 140 read back, no restart |
| monitor_47, monitor_53 | pass | mon_code 52 and 76 (47.00 and 53.00 %), no flag |
| monitor_outside_window, monitor_narrow_window | pass | mon_code 90 and 52, flag set |

The spread is the peak-to-peak phase error of the last 1024 comparisons. The gain errors are means over the last 2048 edges, and the decision point is the sense offset plus the trim's share less the pump's zero offset.

## Limits

The monitor cases answer the search from a model of the integrators and latch, not from the circuit. The circuit's timing (a reference cycle a comparison, three settling cycles after en, the latch fired one clk period after the window closes) is the monitor bench's, which runs the same search decision by decision against rtl/monitor_search.sv (doc/monitor.md).
