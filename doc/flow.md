# Flow

The logic (rtl/, top venfracsynth_logic, without the d_cosim wrappers) goes from RTL to a routed layout through the kit's stock OpenROAD flow on sky130hd. tools/flow/config.mk is the design configuration, tools/flow/constraint.sdc holds the constraints, and benches/flow.py runs the flow and reads its final reports. The flow itself is not changed, and the project adds only two hooks to it (tools/flow/post_cts.tcl and tools/flow/final_checks.tcl).

`make flow` runs benches/flow.py, which calls `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=tools/flow/config.mk WORK_HOME=build/flow`. It deletes build/flow first, so every run is a whole flow and nothing is taken from an earlier one. The number of threads comes from NUM_CORES in the environment, 1 when it is unset, because in CI the flow runs beside the simulations. `make logic` runs the logic bench and then the flow, and the bench `flow` of signoff/venfracsynth.toml runs the same script with no corners.

## Settings

| Setting | Value | Reason |
|---|---|---|
| PLATFORM | sky130hd | the kit's high-density cells |
| SYNTH_HDL_FRONTEND | slang | SystemVerilog read by read_slang, built into Yosys |
| VERILOG_FILES | rtl/*.sv except *_cosim.sv | the wrappers serve d_cosim only |
| SYNTH_ARGS | -noabc | the generic ABC pass of synth is skipped, and the flow maps to kit cells with its own ABC run |
| CORNERS | slow fast | repair and timing at both corners in one session |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60 | slowest kit view near the specification's slow corner |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | fastest kit view near the specification's fast corner |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.55 | |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1, 1 | one free site beside each cell, which halves the time of pin access and detailed routing (doc/failures/flow-route-cpu.md) |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired to 0.1 ns, not to zero |
| SKIP_CTS_REPAIR_TIMING | 1 | timing is repaired in POST_CTS_TCL instead |
| POST_CTS_TCL | tools/flow/post_cts.tcl | sets clock_tree_built, reads the SDC again (from CONSTRAINTS_SDC, because SDC_FILE is no longer set there), then repair_timing and detailed placement |
| POST_FINAL_REPORT_TCL | tools/flow/final_checks.tcl | writes 6_final_checks.rpt: the worst slack of each path group at each corner, the antenna count of the final database and the worst paths |

The kit has no views at the specification's corners (1.71 V at 125 °C and 1.89 V at -40 °C). The slow view lies 0.11 V lower in supply and 25 °C cooler, and the fast view 0.06 V higher in supply at the same temperature. The lower supply is expected to slow the cells more than the cooler temperature speeds them, but no view at 1.71 V and 125 °C exists to show it.

## Constraints

Both clocks run at 50 MHz. clk_ref is the reference from refbuf, and fb is the DTC output, which in lock rises within tens of picoseconds of the reference edge. The two clocks are declared with the same waveform and left related, so the one path that is timed between them, from the sign capture register to the fb domain, keeps its natural half period.

| Constraint | Value | Reason |
|---|---|---|
| create_clock clk_ref, fb | 20 ns | the reference rate |
| set_propagated_clock | once the tree is built | the SDC checks clock_tree_built |
| set_clock_uncertainty | 0.1 ns | jitter |
| set_clock_uncertainty clk_ref to fb | 1.3 ns setup, 0.1 ns hold | fb led the reference by up to 1.18 ns in lock after the loop bench's frequency step (doc/failures/loop-sense-short-fb-pulse.md), which shortens the half-period path |
| set_timing_derate | 0.95 early, 1.05 late | the specification's 5 % derate, on cells and nets, data and clock |
| set_driving_cell | sky130_fd_sc_hd__buf_2 | every input |
| set_load | 20 fF | every output |
| register port and mon_cmp inputs | 0 to 6 ns after clk_ref | 30 % of the period outside the logic |
| clk_ref-domain outputs, reg_read_data | 6 ns before clk_ref | 30 % of the period outside the logic, which leaves 8 ns for the combinational read |
| sign | 0.58 to 1.18 ns after clk_ref | the sense flip-flop's ref-to-sign delay at ff and ss |
| code, p, s, gain, trim | 10 ns before fb | the DTC starts an edge at the div edge, up to 6.6 ns ahead of the fb edge that it delays (base delay and full scale of the extracted DTC at ss and 400 MHz, doc/dtc.md) |

## Timing exceptions

Every crossing between the domains except the sign capture is asynchronous. None of them is cut. Each keeps a bound of 10 ns of data path alone (set_max_delay -ignore_clock_latency), and only its hold check is removed (set_false_path -hold). Half a period keeps the bits of a Gray count within one fb edge of each other and a handshake word ahead of the request that announces it. The exceptions name the first register of each crossing, so any other path between the clocks stays timed as a synchronous one. On the layout of the run below, every timed path from clk_ref to fb started at sign_captured (7964 paths to trim, rail_count, tally, weight and cal_fail), and no timed path ran from fb to clk_ref. This was listed once with OpenSTA's find_timing_paths on 6_final.odb and 6_final.sdc, and the bench does not repeat it.

| Paths | Exception | Reason |
|---|---|---|
| reset_n to every register it reaches | 10 ns bound, no hold or removal check | asynchronous to both clocks and released through a two-stage synchroniser in each domain. It also clears the sign capture register directly, which enable, still low then, keeps cleared until it is written. |
| clk_ref to the reset pins of the fb domain's reset synchroniser | 10 ns bound, no hold or removal check | enable clears the fb domain, and the synchroniser releases it on fb |
| clk_ref to the first stage of the synchronisers in the fb domain (channel and preset requests, read-back acknowledge, LMS and offset enable) | 10 ns bound, no hold check | two-stage synchronisers |
| fb to the first stage of the synchronisers in the clk_ref domain (channel and preset acknowledges, read-back request, cal_fail) | 10 ns bound, no hold check | two-stage synchronisers |
| fb to the Gray capture register (falling clk_ref) | 10 ns bound, no hold check | one bit of the count changes at a time |
| clk_ref to the channel and preset words in the fb domain, fb to the read-back word in the clk_ref domain | 10 ns bound, no hold check | the source holds each word until the acknowledge returns, so the destination copies a stable word |
| sign capture register (falling clk_ref) to the fb domain | none | a half-period path, 10 ns less the skew between the two trees, which holds in lock (DR-13) |

The sign path is timed as a synchronous path because the LMS and the offset loop read sign_captured only in lock, where the fb edge sits on the rising reference edge. Outside lock the path is asynchronous, and the registers at its end hold their values because both loops are off. The path from the sign pin to the capture register has the same half period through its input delay.

## Results

The figures come from one run of `python3 benches/flow.py` on the present RTL, with the gain's move at a channel change (doc/logic.md), on one thread pinned to one core. Timing is OpenSTA's in the flow's final stage, on the routed layout with OpenRCX parasitics, one corner at a time within the one session. Power is OpenSTA's report_power at 50 MHz on both clocks, with no simulated activity (its default activity at the inputs).

| Figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | 0.5591 | 5.8425 |
| worst hold slack (ns) | 0.2997 | 0.0763 |
| power (mW) | 4.100 | 5.950 |

| Figure | Value |
|---|---|
| flow.setup_slack_ns | 0.5591 |
| flow.hold_slack_ns | 0.0763 |
| routing DRC violations | 0 |
| antenna violations (nets) | 0 |
| flow.violations | 0 |
| flow.power_mw (the larger corner) | 5.950 |
| cells, without fill and tap cells | 3493: 571 flip-flops, 2302 gates, 218 inverters, 280 buffers from timing repair (58 of them hold delay cells), 86 clock buffers, 35 clock inverters, 1 antenna diode |
| cell area | 36 999 um^2 in a core of 82 110 um^2 (die 289.9 um square) |
| CPU | 541 s |
| wall time | 542 s |

The tightest setup path is the half-period path from sign_captured through the offset loop's tally to trim[6] at the slow corner. Its data take 7.97 ns from the capture register's clock pin, and the fb edge reaches trim[6] 10.13 ns after the falling clk_ref edge reaches sign_captured, from which 1.3 ns of uncertainty and 0.30 ns of setup are taken. The registered log of the channel and the gain's move have more slack than that path. Hold is tightest at the fast corner, on the removal check from the fb-side reset synchroniser (fb_reset_sync) to the edge counter's binary register, which the repair leaves under its 0.1 ns margin. The bench prints the worse corner of each slack, the sum of the routing DRC entries and the antenna nets, and the larger power.

In the run before the channel change's logic (2918 cells, setup 0.4046 ns and hold 0.1014 ns), the repair placed 142 hold delay cells, 67 of them on paths from the input ports, which the SDC lets change right at the clk_ref edge while the registers take their clock about 1.3 ns later through the tree. That run took 1173 s of CPU with six to seven other jobs on the machine's eight cores, 844 s with four, and a later `make flow` at a load of about six took 1256 s, so the CPU time of a run depends on the load by up to half. A first run with the gain's move in one fb period missed setup by 2.26 ns (doc/failures/logic-retune-setup.md).

The logic's power exceeds the 1 mW that the architecture budgets for it. At either corner the flip-flops take 31 to 32 % of it, the clock tree 22 to 23 % and the gates 46 %. The flip-flops' share is mostly spent on the clock edges, which come at 50 MHz whatever the data do, and the default activity also toggles the log of the channel, whose inputs change only at a channel write. The typical corner was not run, and its power should lie between the two.

## Bench

benches/flow.py exits non-zero when the flow stops, when a report is missing, or when a section, a corner or a number in it can't be read. It reads 6_final_checks.rpt for the slack of each corner and the antenna count, 5_route_drc.rpt (the detailed router's list of violations, empty when the route is clean) for the routing DRC, 6_finish.rpt for the power of each corner, and the finish stage's metrics for area and cell count. tests/test_flow.py holds its known answers on report snippets in tests/cases/flow_*, which cover the worse of two corners with either corner worse, a negative slack kept negative, a missing corner, section or table, garbled numbers, a DRC report with three entries and a garbled one, the power of each corner in mW, a flow that can't start or that stops, and a missing report.

## Limits

- The logic has no signoff configuration of kind block, so the flow's own timing is the only timing of the layout. It was run at the slow and fast kit views and not at the typical one.
- The flow's `make lvs` fails as installed, so the routed layout has no LVS. KLayout's DRC of the GDS is not run either, and the violations count only the detailed router's DRC and the antenna checker.
- Power uses OpenSTA's default activity. No simulation of the logic annotates it.
- The half-period path from sign_captured is the tightest in the logic, with 0.56 ns at the slow corner. It runs through the offset loop's 10-bit tally, its threshold compare and the 8-bit trim step in one fb cycle, and the RTL was left as it is.
