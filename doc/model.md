# Loop model

venfracsynth/model.py is a sampled z-domain model of the loop in Python (numpy, scipy and python-control). Every parameter it uses is measured at the corner, from the schematics and the DTC's extraction, by venfracsynth/params.py, through the same runs and measurement code that the block benches use. The model gives three things: the bandwidth and phase margin of every channel, a per-reference-cycle run of the fractional loop with its calibration logic (the LMS convergence and the spur), and the closed-loop shapes that the jitter estimate of venfracsynth/jitter.py integrates. The same per-edge plant serves the cocotb bench of the logic and the model's half of the loop bench's step comparison.

## Parameters

`params.measure(folder, header, netlist, vdd)` runs the characterisation at the corner of the header and returns a dict that `params.save` and `params.load` write and read as JSON. It takes 11 to 19 minutes of CPU at a corner on the present ring, depending on the machine's load, about half of it in the band table.

| Key | Meaning | Measured by |
|---|---|---|
| bands | frequency at vctrl = 0.5 V, vdd/2 and vdd - 0.5 V in each of the 16 bands | `osc.simulate`, one run a band as the osc bench makes it |
| icp_a, icp_code | slope of the pump's net charge against the phase offset at code 2, within 40 ps of zero | benches/pump_icp.sp: pfd and pump with vctrl held at vdd/2, nine offsets from -800 to +800 ps and the sense sweep, a straight line through the charge of every cycle within 40 ps |
| pump_offset_s | fb - ref at which that line crosses zero charge | same run |
| pump_charge | net charge a cycle at -800, -400, -100, +100, +400 and +800 ps, with the line's values at -40, 0 and +40 ps | same run |
| pfd_reset_s | dn pulse at zero offset | same run |
| sense.offset_s | decision point of the sense flip-flop at trim 128, less pump_offset_s | same run: fb from 14 ps early to 14 ps late in 2 ps steps, sign read 2 ns before the next cycle |
| sense.clk_to_sign_s | ref pin to the first change of sign, median | same run |
| sense.trim_step_s | trim step | not measured here; the largest step of the pfd bench at the corner (1.10, 1.50 and 0.84 ps at tt, ss and ff) |
| r_ohm, c1_f, c2_f | loop filter | benches/filter.sp: admittance at vctrl from 10 kHz to 500 MHz, fitted by R, C1 and C2 within 2 % at every point |
| vpreset_v, preset_ohm | preset voltage and the preset's resistance at mid-window | benches/filter.sp, operating point |
| dtc | full scale at gain codes 0, 128, 256, 384, 511 and around the 799 MHz preset, the preset's LSB and INL over all 256 codes, the base delay | `dtc.characterise`, the DTC bench's fast INL measurement |
| pump_rails | the pump's source and sink currents at code 2 and its charge at zero offset, at vdd/2 and 0.1 to 0.5 V from each rail | benches/pump_icp.sp with vctrl stepped out from the middle: at each level two settling cycles, then two cycles each at zero offset and with fb 800 ps late and early; each current is the change of charge over 800 ps |
| ring_outside | frequency of every band at 0.1 and 0.3 V from each rail | `osc.simulate`, two levels a run, rerun with 20 ns of settling where the ring has not settled in the bench's 4 ns, and then at a 25 ps step |

The gain curve between the measured codes follows the DAC's unit-count shape, log((230 + g)/(741 - g)), with the measured residue interpolated. `venfracsynth/data/dtc_gain_steps.json`, when present, holds the DAC's one-code steps under mismatch at its carries, and each sample's steps replace the shape's there.

tests/cases/params_tt.json, params_ss.json and params_ff.json are the params.json of the model bench's runs at tt, ss and ff in one whole sign-off run of signoff/venfracsynth.toml, with the limits below added, and each names its commands in its generator key. They hold the present ring and pump from their schematics and the DTC from its extraction, and serve the cocotb bench and the unit tests.

pump_rails and ring_outside are not part of `params.measure`, because only the logic bench's drift case needs them and they take 11 to 14 minutes of CPU a corner. `python3 -m venfracsynth.params --limits FILE` adds them to a parameter file at the corner of the signoff variables, taken from the run that wrote the file, and the generator key says so. When the files are measured again, the limits must be added again.

| Limit (schematic) | tt | ss | ff |
|---|---|---|---|
| Source current at vdd - 0.5, - 0.2, - 0.1 V (uA) | 46.7, 37.1, 8.9 | 49.0, 32.2, 4.8 | 49.6, 42.0, 14.1 |
| Sink current at 0.5, 0.2, 0.1 V (uA) | 47.1, 42.5, 24.9 | 48.4, 40.2, 16.7 | 48.9, 45.8, 32.4 |
| Highest vctrl that the pump holds (V) | 1.728 | 1.623 | 1.838 |
| Ring at vdd - 0.3 and vdd - 0.1 V, over the window's top (%) | 4.2 to 4.6, 8.0 to 9.3 | 3.9 to 4.7, 7.5 to 9.3 | 4.5 to 4.7, 8.7 to 9.3 |
| Ring at 0.3 and 0.1 V, under the window's bottom (%) | -2.6 to -2.7, -2.7 to -2.9 | -3.2 to -3.4, -3.8 to -4.2 | -1.9 to -2.0, -2.0 |
| CPU: pump, ring (s) | 267, 433 | 293, 382 | 262, 560 |

The ranges run over the 16 bands. Below about 0.3 V the ring runs on its fixed current alone and hardly slows further, so at the bottom the ring sets the reach, while at the top the pump's source runs out of headroom first. A ring run beyond the window that is not steady at its planned step is run again at the osc bench's largest step of 25 ps (doc/failures/model-ring-outside-step.md); Without it the tt and ff runs stopped at band 0 at 0.1 V.

| Parameter | tt | ss | ff |
|---|---|---|---|
| Icp at code 2, within 40 ps (uA) | 53.32 | 55.09 | 53.61 |
| Pump zero-charge offset (ps) | +10.3 | +14.1 | +7.4 |
| Charge at +800 ps and -800 ps (fC) | +38.4, -38.3 | +39.7, -40.2 | +39.4, -38.9 |
| R (kohm) | 14.00 | 16.77 | 11.70 |
| C1, C2 (pF) | 35.00, 1.756 | 39.28, 1.971 | 30.95, 1.553 |
| Preset voltage (V) | 0.886 | 0.845 | 0.927 |
| Minimum pulse (ps) | 207 | 289 | 155 |
| Sense offset at trim 128 (ps) | -3.3 | -1.1 | -2.4 |
| ref pin to sign (ps) | 838 | 1176 | 585 |
| DTC preset gain, LSB (ps) | 97, 4.901 | 93, 4.897 | 121, 4.884 |
| DTC INL, lowest and highest (LSB) | -0.34, +0.43 | -0.32, +0.52 | -0.16, +0.48 |
| DTC base delay (ns) | 2.262 | 2.750 | 1.932 |
| Band 0 at 0.5 V, band 15 at vdd - 0.5 V (MHz) | 270.1, 1049.9 | 208.4, 873.9 | 367.2, 1347.7 |
| Parameter CPU: pump, DTC, bands, all (s) | 155, 233, 487, 880 | 141, 309, 454, 908 | 163, 247, 697, 1112 |

These are schematic figures from the runs that wrote the committed files. The slope of the charge near zero runs 7 to 10 % above the nominal 50 uA at every corner, while over ±800 ps it is about 48 uA at tt (doc/failures/model-pump-large-signal.md). The loop figures use the slope near zero and the plant follows the whole curve. The sense offset is resolved to 2 ps by the sweep.

## Loop equations

The pump delivers a charge Icp times the phase error once a reference period. Between comparisons the filter and the oscillator give the continuous open loop

    L(s) = Icp Z(s) Kvco / (N s),    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

with Kvco in Hz/V, whose impulse response is

    h(t) = K (t + tz - tp + (tp - tz) exp(-t / tp)),    K = Icp Kvco / (N (C1 + C2)),  tz = R C1,  tp = R C1 C2 / (C1 + C2).

Each comparison lands half a reference period after its sampling instant, so the sampled open loop is the impulse-invariant transform

    L(z) = Tref * sum over n >= 1 of h((n - 1/2) Tref) z^-n

built as one rational function over (z - 1)^2 (z - exp(-Tref / tp)). The bandwidth is the first frequency at which |L/(1 + L)| on the unit circle falls to -3 dB, which is the closed-loop response of output phase to reference phase. The phase margin is 180° plus the angle of L at its unity-gain crossing, and the closed loop's poles must lie inside the unit circle.

For each channel the band is the one the logic's search keeps (four binary trials at the preset voltage, then the nearer neighbour), vctrl is where that band's parabola through its three points meets the target, and Kvco is the parabola's slope there. The sweep runs every 1 MHz from 400 to 800 MHz, 401 channels that include every integer channel and 800 MHz (Nint = 15, F = 1).

## Per-edge plant

`model.Plant(params, seed=0, gain_steps=None)` is the analog loop seen from the logic, one edge at a time.

| Call or attribute | Function |
|---|---|
| enable, band, hold, preset, icp, gain, trim | controls, set before each call |
| drift | fractional change of every band's frequency |
| dtc_scale | scales the DTC full scale at every gain code |
| sense_offset | decision point at trim 128 less the pump zero (s), from the parameters |
| code_error | 256 delays (s) added to the DTC delay, zero unless a code-correlated error is given |
| start(time, vctrl, zero) | places the last divider edge and the filter state |
| next_div(modulus) | time of the divider edge `modulus` periods after the last one |
| dtc_delay(code) | base + (code + INL) x LSB(gain) x dtc_scale + code_error |
| compare(ref, fb) | applies the pump charge and returns the sense decision, 1 when fb is early |
| pump_charge(error, vctrl) | net charge of one comparison, with the rail currents outside the window |
| holding_range() | lowest and highest vctrl at which the pump still pulls vctrl back with fb a whole reference period off |
| vctrl, frequency | at the last divider edge |

The oscillator's phase is integrated exactly over vctrl(t). Between pump events vctrl is a constant plus a ramp plus one exponential (two with preset high), and the band's curve is a parabola, so the phase has a closed form and the divider edge is found by Newton's method to 1e-10 of a period. The filter is solved exactly between events. A comparison delivers the charge that the measured curve gives at fb - ref (extended by its end slopes, and scaled by the pump code), as a pulse of Icp(code) clamped to one reference period, ending at the later edge, or starting at the last divider edge or the previous pulse's end if those are later. With hold high or enable low the pump gives no charge. With preset high vctrl is pulled towards vpreset through the measured preset resistance. The sense flip-flop decides 1 when fb - ref lies below pump_offset + sense_offset + (trim - 128) x trim_step. Against a stiff numerical solution of the same equations the divider edge agrees within 1e-16 s. A reference cycle with the Python logic takes about 140 us, most of it in next_div.

With pump_rails and ring_outside in the parameters, the plant also follows the pump and the ring outside the control window. A comparison's charge at vctrl outside the window is the curve's charge with the source's share (fb late) or the sink's share (fb early) scaled by that current over its value at the window's nearer end, plus the change of the zero-offset charge from that end. The currents are taken at vctrl of the last divider edge and extended past the measured levels along their last two points, never below zero. Each band continues outside the window along the parabola through the window's end and its two points beyond it, held flat past that parabola's vertex, so no band falls as vctrl rises. The pieces meet at the window's ends, and the piece of a segment is chosen where the segment starts. Inside the window nothing changes, and without these keys the window's parabola and the mid-window charge hold everywhere.

The plant leaves out the pump's current mismatch beyond its offset, the ripple that the pump's reset pulse puts on vctrl, the DTC's dependence of base delay on gain, and every noise source.

## Calibration logic

`model.FbLogic` is a replica of rtl/fb_domain.sv from the edge after its presets are loaded, bit for bit where the logic is concerned:

| Part | Rule |
|---|---|
| accumulator | acc + frac each fb edge, the carry sets N = nint + carry, the code is acc[15:8] from before the update |
| high-pass | h_k = (r_k - r_k-1) + h_k-1 - (h_k-1 >>> 2), r_k = code_k - 128 |
| LMS | on fb edge k + 1, with sign s_k and h_k: the 23-bit weight moves by 2^9, up when s_k equals (h_k > 0), only on fractional channels and when \|h_k\| exceeds LMS_THRESHOLD (THRESHOLD_VALUE); gain = weight[22:14] |
| cal_fail | the gain at 0 or 511 for 2^14 consecutive updates |
| offset loop | sum of +1 (fb early) and -1 over 256 edges; +16 or more steps trim down, -16 or less steps it up |
| channel change | `FbLogic.change(nint, frac)` gives the next edge the new channel and moves the weight on the edge after by 2^10 (L(N') - L(N)), L = 256 x 16 ln N held at the integer ratios and interpolated over frac[15:8] (CHANNEL_LOG, `channel_log`, `retuned_weight`) |

`model.LoopRun` closes the plant and the logic edge by edge. At fb edge k the plant compares it with reference edge k, the logic updates with the sign of edge k - 1, the next divider edge is placed with the modulus read after fb edge k - 1, and fb edge k + 1 follows it by the DTC delay of the new code.

## Spur measurement

The output phase at each divider edge is 2π N fref times the edge's departure from an ideal clock at N fref, which counts the same oscillator periods. `model.spur_dbc` removes its mean and slope, applies a flat-top window and reads the largest bin from six bins above zero to 25 MHz. A phase sine of amplitude A gives sidebands of A/2 against the carrier, so the bin's amplitude over the window's sum is the sideband level in dBc. The flat-top window reads a tone within 0.02 dB wherever it falls between bins, and the known-answer tests hold a sine to 0.1 dB, a doubled amplitude to 6.02 dB and the larger of two tones in either order.

The spur run starts at 799 MHz (15 + 64225/65536) from the preset gain and trim 128 with the LMS and the offset loop on, runs 40 000 reference cycles and reads the last 16 384. With DAC step samples present it runs once per sample and keeps the worst.

## LMS runs

Each LMS run starts in lock at Nint = 15 from a gain code whose error is nearest ±10 % and a sense offset moved by ±60 ps, with the offset loop on, for 60 000 cycles. The gain error is the DTC LSB at the gain code over Tvco/256, less one. Convergence is the first cycle from which the error averaged over 1024 cycles stays within 0.5 %, because the sign-LMS dithers its code across one or two steps for good (doc/failures/model-lms-dither.md). The final error is the mean over the last 8192 cycles. The runs cover F = 0.98 and 0.30 with the four combinations of start error and offset (DR-1, DR-2), and the fractional channels nearest the ends (400.5 and 799.5 MHz) from the 799 MHz preset gain, for cal_fail (DR-7). Those two run for 120 000 cycles, because at 400.5 MHz (F = 0.01) only the edges after each wrap update the gain and the pull-in from a preset 46 % low takes about 80 000. The same runs over 38 fractions from 1/256 to 1 - 1/256 at each corner are recorded in doc/failures/logic-lms-slow-residue.md. They are not part of the bench.

## Channel change

`model.channel_change_run(params, ratios, settle_cycles, time, rule, gain_steps)` locks at the first ratio with the LMS and offset loop on from the preset gain, runs settle_cycles (20 000), and then writes each later ratio in turn through `model.change_channel`, which follows the logic's sequence after a channel write:

| Step | Model |
|---|---|
| write | the LMS and offset loop stop, as lms_en and locked fall |
| channel in the fb domain | 5 fb edges after the write; with rule `period` the weight moves as rtl/fb_domain.sv moves it |
| LOAD and band search | the pump held and vctrl pulled to the preset for 192 + 5 x (8 + 128) + 8 cycles, in the band that the search keeps (the trials themselves are not replayed) |
| release | the first fb edge and the first reference edge after the release are paired |
| lock | three windows of 64 reference periods in a row hold exactly 64 fb edges, the windows starting on the falling reference edge as the logic's count does (`model.lock_time`) |
| calibration | the LMS and offset loop start 3 fb edges after lock |

The rules `none`, `law` and `table` keep the gain, move it along the DAC's unit-count law (230 + g)/(741 - g) or along the plant's own full scale, and serve only as comparisons. Each change is run until `time` (200 us) after its write. `model.window_spur` reads the worst spur within 25 MHz, as the spur run does, over the 4096 divider edges that end at a given time, and each change reports it over the 4096 cycles after lock and over the 4096 cycles before 200 us. The known-answer tests hold the lock windows on edge trains that lock after three windows and that lose or gain an edge in the second, the spur window on a record whose tone changes at a known edge (each tone read within 0.1 dB in its own window), the logs and the weight's move and saturation, and, on round parameters, a run in which the moved gain clears the spur by 200 us at least 6 dB below the gain left alone.

`python3 -m venfracsynth.model channel PARAMS_JSON [period | law | table | none]` (`make channel-change CORNER=C`, on build/params/C.json, or with PARAMS=path) runs the change from 799 MHz to 402.5 MHz (N = 8.05) and back, with each of the gain DAC's mismatch samples in turn where the corner has them, and prints each change's figures from the sample with the worst spur before 200 us. The model bench runs the same with rule `period` after its spur run.

| Figure | Meaning |
|---|---|
| channel_change_start_gain, channel_change_start_spur_dbc | gain code and spur at 799 MHz before the first write |
| channel_changeK_gain_before, _gain_after, _gain_needed | gain code before the write, after the channel arrives, and at the endpoint gain of the new channel |
| channel_changeK_error_after_pct | gain error after the channel arrives |
| channel_changeK_lock_us | lock after the write |
| channel_changeK_spur_lock_dbc | spur over the 4096 cycles after lock |
| channel_changeK_spur_200us_dbc, _offset_mhz | spur over the 4096 cycles before 200 us, and where it lies |
| channel_changeK_gain_200us, _error_200us_pct, _cal_fail | gain code, gain error and cal_fail at 200 us |
| channel_change_spur_dbc | the worse of the two spurs before 200 us |

The runs below are the command at each corner on the params.json of `MODEL_STAGE=params signoff sim signoff/venfracsynth.toml model --corner C --out build/signoff/params.C` (extracted DTC, parameter CPU 269, 273 and 363 s), one process at a time. Every figure is from the model.

| Extracted DTC, rule `period` | tt | ss | ff |
|---|---|---|---|
| DAC samples | 8 | 8 | none |
| 799 MHz before the first write: gain code, spur over its last 4096 cycles (dBc) | 103, -49.5 | 117, -46.4 | 102, -54.8 |
| To 402.5 MHz: gain code before, after, endpoint | 103, 279, 270 | 118, 293, 294 | 102, 278, 271 |
| To 402.5 MHz: gain error after the write (%) | +3.82 | -0.59 | +2.90 |
| To 402.5 MHz: lock after the write (us) | 21.45 | 21.45 | 22.73 |
| To 402.5 MHz: spur after lock, before 200 us (dBc) | -58.7, -57.1 | -58.2, -54.9 | -57.1, -55.3 |
| To 402.5 MHz: gain error at 200 us (%) | +0.90 | +0.62 | +0.53 |
| Back to 799 MHz: gain code before, after, endpoint | 271, 95, 102 | 296, 120, 117 | 272, 97, 100 |
| Back to 799 MHz: gain error after the write (%) | -2.61 | +1.22 | -1.15 |
| Back to 799 MHz: spur after lock, before 200 us (dBc) | -44.8, -49.6 | -47.2, -46.1 | -57.2, -58.3 |
| Back to 799 MHz: gain error at 200 us (%) | +0.40 | +0.44 | +0.83 |
| cal_fail | 0 | 0 | 0 |
| Worst spur before 200 us (dBc) | -49.6 | -46.1 | -55.3 |
| CPU of the command (s) | 13.5 | 13.7 | 1.6 |

With the gain left where the LMS had it (rule `none`) the same runs give -35.0, -29.1 and -37.1 dBc at 402.5 MHz and -2.2, -2.3 and -1.8 dBc back at 799 MHz before 200 us, with the gain still 69, 67 and 70 % long there. doc/logic.md (Gain at a channel change) compares the rules on the extracted and the schematic DTC. The gain errors at 200 us of 0.4 to 0.9 % are where the LMS balances against the extraction's INL (LMS against the DTC's INL, below). The lock time is the sequencer's LOAD and band search (880 cycles) and the three lock windows, which the logic bench's channel_change_799_402 case gives as 1104 cycles on the RTL. In the model bench the channel change adds about 14 s of CPU at tt and ss and 2 s at ff. A model bench run at ff with it (`signoff sim signoff/venfracsynth.toml model --corner ff --out build/signoff/channel_model_ff`, 384 s of CPU on one core) printed the same channel-change figures as the command, and signoff sim judged its bandwidth, phase margin and spur rows met (1.839 MHz, 58.4 deg, -52.3 dBc).

## Step response

`model.step_run(params, nint, frac_before, frac_after, cycles_before, cycles_after, vctrl0, ...)` starts the logic from reset at a divider edge with the filter at vctrl0, lets held_cycles division cycles pass with the pump held, places the next reference edge start_error before its fb edge, and steps frac after cycles_before comparisons. It returns the output frequency averaged over each division cycle, which is what the loop bench measures on transistors. `params.loop_parameters` builds its parameters from the loop bench's own presets, one pump run and the filter run, with a straight-line curve for the preset band alone.

## Bench

`python3 benches/loop.py --model` is the model bench (`signoff sim signoff/venfracsynth.toml model --corner C`). It measures the parameters and writes params.json in its run folder, then prints the loop sweep (and writes loop_sweep.csv), the LMS runs, the spur, the channel change and, at tt, the jitter estimate. It exits non-zero when a simulation or a measurement fails. MODEL_STAGE=params stops it after the parameters, and MODEL_RATIO moves the spur run to another ratio.

The bench runs two processes at a time. The band table runs beside the pump, DTC and filter stages, and at tt the jitter estimate's runs go beside the loop sweep, LMS and spur runs. Each stage's CPU is measured in its own process, and cpu_s holds them all. A tt run with this split took 12.2 minutes of wall time for 18.8 minutes of CPU (`signoff sim signoff/venfracsynth.toml model --corner tt`, on a machine running about 20 simulations on 8 cores), with every figure as in the results below, against 21 minutes of wall time one stage after another.

| Figure | Meaning |
|---|---|
| bandwidth_mhz | lowest and highest bandwidth over the 401 channels, printed twice |
| phase_margin_deg | lowest margin over the channels |
| channel400_*, channel600_*, channel800_* | bandwidth, margin, band and vctrl of those channels |
| spur_dbc, spur_offset_mhz | worst spur within 25 MHz at 799 MHz after the LMS, and where it lies |
| lms_cycles, lms_convergence_us, lms_final_error_pct | slowest convergence and largest final error over the eight LMS runs |
| lms_cal_fail | runs near 400 and 800 MHz that raised cal_fail |
| channel_change_* | the channel change from 799 to 402.5 MHz and back (Channel change, above) |
| jitter_ps, jitter_SOURCE_ps | integrated jitter estimate, 10 kHz to 25 MHz, and each source's part (tt only) |

`make blocks CORNER=c` runs the osc, duty, pfd_pump and dtc benches and then the bench's parameter stage, and copies its params.json to build/params/c.json. signoff sim reports the model rows as not measured in that stage and exits non-zero, so the target checks for the fresh params.json instead. `make model RATIO=15.98 CORNER=c` runs the whole bench and then prints the model against the last transistor step run, from the step_frequency.csv of the loop bench's run folder at that corner, and fails when there is none. doc/plots/step.py draws doc/plots/step.png from that file.

## Results

The model bench's runs at tt, ss and ff in the whole sign-off run of `.ci/run` on a clean clone of commit bcc3bd9, each measuring its own parameters. The DTC is the extraction of its present drawing (head cell, shielded `vbp`, 40 x 2/0.3 um starving sources), with its fingers merged, and every other block its schematic (the ring with lvt switches, the pump's current referred to the filter's resistor), so the DTC's gain curve, base delay and INL come from the extracted layout. The spur runs take the gain DAC's one-code steps under mismatch measured on the same extraction, seven samples at tt and eight at ss (the worst sample is given), and the nominal DAC at ff, where none were measured (doc/dtc.md).

| Figure | tt | ss | ff |
|---|---|---|---|
| Bandwidth over the 401 channels, lowest and highest (MHz) | 2.175 (773 MHz), 2.374 (400 MHz) | 1.699 (785 MHz), 2.058 (400 MHz) | 2.441 (520 MHz), 2.477 (433 MHz) |
| Lowest phase margin (deg) | 60.5 (400 MHz) | 60.9 (400 MHz) | 59.5 (520 MHz) |
| 400 MHz: bandwidth (MHz), margin (deg), band | 2.374, 60.5, 3 | 2.058, 60.9, 6 | 2.453, 59.5, 1 |
| 600 MHz: bandwidth (MHz), margin (deg), band | 2.287, 60.6, 8 | 1.869, 61.4, 11 | 2.467, 59.5, 5 |
| 800 MHz: bandwidth (MHz), margin (deg), band | 2.176, 60.7, 12 | 1.704, 61.7, 15 | 2.462, 59.5, 9 |
| Channels with vctrl outside the window | 0 | 0 | 0 |
| DTC preset gain, LSB (ps), base delay (ns) | 106, 4.893, 3.459 | 116, 4.901, 4.276 | 109, 4.899, 2.898 |
| DTC INL check, largest (LSB) | 0.72 | 0.68 | 0.51 |
| LMS from ±10 % with ±60 ps: slowest convergence (cycles) | 14 883 (F = 0.98) | 10 720 (F = 0.98) | 19 497 (F = 0.98) |
| LMS: final gain error, F = 0.98 and F = 0.30 (%) | +0.112 to +0.138, -0.005 to +0.000 | +0.024, +0.099 | -0.050 to -0.046, -0.076 to -0.058 |
| LMS runs counted as not converged | 0 of 8 | 0 of 8 | 0 of 8 |
| 400.5 MHz from the 799 MHz preset: convergence (cycles), gain code, final error (%) | 66 993, 252, -0.01 | 72 167, 273, -0.14 | 63 023, 245, -0.13 |
| 799.5 MHz from the 799 MHz preset: convergence (cycles), gain code, final error (%) | 1024, 106, -0.07 | 1024, 115, -0.14 | 1024, 108, -0.05 |
| cal_fail at 400.5 and 799.5 MHz, and in the channel change | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Worst spur within 25 MHz at 799 MHz (dBc) | -46.7 at 0.501 MHz (DAC sample 3) | -51.4 at 1.001 MHz (DAC sample 3) | -52.7 at 0.501 MHz (nominal DAC) |
| Spur over the DAC samples, best to worst (dBc) | -60.4 to -46.7 | -52.3 to -51.4 | no samples |
| Gain error and trim at the end of the spur run | +0.32 %, 131 | +0.05 %, 129 | +0.11 %, 130 |
| Channel change 799 to 402.5 MHz and back: worst spur before 200 us (dBc) | -47.0 | -50.3 | -49.1 |
| Jitter estimate, 10 kHz to 25 MHz (ps rms) | 7.32 | not run | not run |
| CPU: parameters, model, jitter, whole bench (s) | 372, 69, 476, 917 | 356, 71, none, 427 | 500, 40, none, 539 |

The convergence time in microseconds is the cycle count over 50 MHz (14 883 cycles are 298 us, and 72 167 cycles at 400.5 MHz are 1.44 ms). The jitter estimate at tt splits into ring_bias 5.29, ring_white 3.85, ring_flicker 2.93, pump 1.02, bias_dtc 0.78, filter 0.62, dtc 0.36, bias_pump 0.22 and refbuf 0.04 ps (doc/jitter.md). It is an estimate from device noise and simulated sensitivities, shaped by this model's sampled loop, and not a transient's jitter. The channel change's figures come from the model bench with the gain moved by 212 codes a neper (doc/logic.md, Gain at a channel change).

The spur at every corner lies 14.7 to 20.7 dB under the specification's -32 dBc. No run raised cal_fail, at 400.5 MHz or at 799.5 MHz. Every LMS run converged within the 0.5 % band, and each ends within 0.08 % of the gain at which its votes balance (below).

On the earlier drawing's extraction (out folders build/signoff/ext_model_C), whose INL bowed 1.1 to 1.8 LSB below its endpoint line at code 192, the same bench counted the eight LMS runs at tt and ff as not converged, with final errors of 0.64 to 0.80 %, and gave spurs of -50.2, -47.1 and -52.3 dBc with the schematic's gain DAC steps (doc/failures/model-lms-extracted-inl.md). On the DTC's schematic, whose INL stays within 0.7 LSB, the bench ended every run within 0.21 % and counted all as converged, with spurs of -52.9, -53.2 and -58.5 dBc.

`MODEL_RATIO` (`make model RATIO=R`) moves only the spur run to the channel of ratio R, and the spur run starts from the 799 MHz preset gain whatever the channel. The LMS runs stay at the channels above. The 400.5 MHz end channel, from the same preset, is what DR-7 asks of the LMS at the bottom of the range.

### LMS against the DTC's INL

The bench's gain error is the DTC's endpoint LSB at the gain code (the full scale from code 0 to code 255, over 255) against Tvco/256. The sign-LMS does not aim at that gain. It updates only on the edges after each wrap of the residue, where the high-pass value exceeds the threshold, and it settles where the phase errors of those edges are early as often as late. At F = 0.98 those edges carry codes from about 250 down to 225. Where the INL lies below its endpoint line at those codes, while the codes just before each wrap, near 0, lie on it, the delays after the wrap fall short of their share of the period at the endpoint gain, and the LMS raises the gain until their errors are early as often as late. The earlier drawing's extraction lay 0.5 to 1.2 LSB below the line there at tt. The present drawing's lies 0.04 to 0.30 LSB above it at tt and ff, and between -0.08 and +0.28 LSB at ss.

`model.lms_balance(params, nint, frac)` finds that gain. It holds the gain at a chosen error by scaling the DTC's full scale, runs the loop for 8000 cycles with the offset loop on, averages the votes that the LMS would cast over the last 6000, and bisects to the error at which their mean changes sign, within 0.02 %. `python3 -m venfracsynth.model balance PARAMS_JSON` prints it at F = 0.98 and 0.30 with the measured INL, with the INL removed and with the INL doubled, and the spur with the gain held at the endpoint gain and at the balance point (`model.held_gain_spur`, 40 000 cycles as in the spur run). The table comes from that command on the params.json of each run above, and its end-channel row from `model.lms_balance` on the same files at the bench's END_CHANNELS.

The table below was made on the parameters of earlier model bench runs on the same DTC drawing, before the ring's and the pump's changes, and its final errors are those runs' (the LMS figures above are from the sign-off run).

| Extracted DTC, present drawing | tt | ss | ff |
|---|---|---|---|
| F = 0.98: balance with the INL, without it, with twice it (%) | +0.02, -0.04, +0.01 | -0.04, -0.01, -0.05 | -0.04, -0.02, -0.12 |
| F = 0.98: final error of the LMS runs (%) | +0.003 to +0.027 | +0.014 | -0.081 to -0.076 |
| F = 0.30: balance with the INL, without it, with twice it (%) | +0.07, +0.01, +0.05 | +0.13, -0.01, +0.26 | -0.07, -0.01, -0.12 |
| F = 0.30: final error of the LMS runs (%) | +0.000 to +0.004 | +0.125 | -0.033 to -0.025 |
| 400.5 and 799.5 MHz: balance, final error (%) | -0.02, -0.06; -0.06, -0.13 | -0.06, -0.11; -0.12, -0.10 | -0.06, -0.11; -0.10, -0.06 |
| F = 0.98: spur with the gain held at the endpoint gain, at the balance (dBc) | -63.0, -63.0 | -50.9, -49.7 | -63.1, -63.1 |
| F = 0.30: the same (dBc) | -61.6, -61.6 | -61.8, -61.9 | -61.6, -61.5 |

With the present drawing's INL the balance lies within 0.13 % of the endpoint gain at every corner and channel, and each run ends within 0.08 % of its balance, of the size of the bisection's 0.02 % and the LMS's dither across one code. The 0.5 % band against the endpoint gain holds every run. The held-gain spur at F = 0.98 is the same at both gains within 1.2 dB, because they lie so close.

On the earlier drawing's extraction the balance at F = 0.98 lay at +0.59, +0.30 and +0.73 % at tt, ss and ff (+0.66, +0.54 and +0.79 % at F = 0.30), within 0.04 % of the endpoint gain with the INL removed and about twice as far with it doubled, and the runs at tt and ff ended 0.6 to 0.8 % off, outside the band, although each ended within 0.14 % of its balance. The spur with the gain held at that balance lay 5 to 15 dB under the spur at the endpoint gain (doc/failures/model-lms-extracted-inl.md). The band and its reference, the endpoint gain, are unchanged. The known-answer tests hold the balance of a linear DTC at the endpoint gain and a DTC whose delay runs 1.01 and 0.98 LSB a code at -0.99 and +2.04 %.

On the DTC's schematic (tests/cases/params_C.json) the balance at F = 0.98 and 0.30 lies at -0.07 and -0.16 % (tt), -0.15 and -0.20 % (ss) and -0.12 and -0.15 % (ff), where those runs ended within 0.21 %.

## Limits

The spur row asks for the extracted DTC's gain and nonlinearity. The gain curve, the INL and the gain DAC's steps under mismatch above are all the extraction's, the steps at tt and ss only, so the ff spur uses the nominal DAC. At tt there are seven samples, because sample 1 lost its `fb` edge above gain code 384 (doc/dtc.md, Gain DAC). A check code off its bit weights does not stop the parameters' INL measurement. The table is then off by about that much at the codes not measured, and `dtc_check_lsb` carries the largest check (0.60, 0.62 and 0.47 LSB at tt, ss and ff in the runs above). The trim step comes from the pfd bench and is not measured at the corner. The per-edge plant is noiseless, so the spur is the deterministic one and the jitter comes from the estimate alone.

The transistor loop's settled phase error wanders by 32 to 35 ps peak to peak at 15.98. Its part that follows the DTC code, measured with the DTC's schematic, is a few picoseconds peak to peak, which the model's INL and gain steps already cover (doc/loop.md, The model), so the runs above set `code_error` to zero. A correlated error of e(code) seconds is carried into the spur by setting `plant.code_error` (or the code_error argument of `spur_run` and `report_spur`) to the measured error against the code. An error that follows the code linearly is a gain error, which the LMS removes, and only the rest stays in the spur.
