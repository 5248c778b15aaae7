# Logic flow (rx_logic on sky130hd)

rx_logic goes from its RTL to a routed layout through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, `make -f $FLOW_HOME/Makefile`) on the sky130hd platform. Synthesis is Yosys with the slang front end, and everything after it is OpenROAD: floorplan, placement, clock tree, global and detailed routing, filling and the final extraction and timing at two corners. `flow/config.mk` holds the design's settings, `flow/constraint.sdc` its timing constraints, and `flow/run.sh` runs the flow and then prints the sign-off figures with `build/bin/flowreport`.

## Running it

From the project root, after `make all`:

    flow/run.sh build/flow

Every output of the flow (logs, objects, reports, results and the GDS) goes to the folder given, or to `$SIGNOFF_DIR` when the sign-off runs bench `flow`. Nothing is written to the tree or to `$FLOW_HOME`. The script runs the flow's `finish` target on 2 cores with `TMPDIR=/tmp`, because Yosys's abc hangs under a long temporary folder. It keeps the flow's whole log in `flow.log` and `/usr/bin/time -v` of the run in `flow_time.txt`, and fails if the flow or the report reader fails. The flow's `make lvs` fails as installed and is not used.

## Settings

| Setting | Value | Why |
|---|---|---|
| SYNTH_ARGS | -noabc | the generic abc pass makes ripple adders |
| ADDER_MAP_FILE | empty | the platform's full-adder map makes ripple chains of fa cells, 1 ns a bit at the slow corner |
| SYNTH_HIERARCHICAL | 1 | the best slow-corner slack of the synthesis settings tried (`doc/failures/flow-slow-corner-setup.md`) |
| CORNERS | slow fast | the flow repairs and reports both corners |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60 | the kit's hot ss library nearest the specification's slow corner |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | the fastest library, for hold |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.45 | room for the repair buffers and a router that converges |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns | repair a little past zero, so the final extraction keeps positive slack |
| OR_SEED | 42 | the detailed router's only seed |
| POST_FINAL_REPORT_TCL | `flow/corner_slack.tcl` | writes each corner's worst slack in the final report's session |
| NUM_CORES | 2 | the sign-off runs other benches beside this one |

The slow library is pessimistic against the specification's slow corner (ss, 1.71 V, 125 °C) in supply and a little optimistic in temperature. The kit has no ss library at 1.71 V.

## Constraints

clk250 is a 4 ns clock on its port. The word register loads every second cycle under an enable (the 125 MHz strobe), so every path is a single-cycle path and no multicycle path is set. Setup has 0.1 ns of clock uncertainty, because an interpolator code step moves one clk250 edge by 15.6 ps and the clock has jitter besides, and hold has 0.05 ns. Cell and net delays are derated by 5% at both corners (0.95 early, 1.05 late).

Port delays count from the clk250 edge at the port:

| Ports | Max (ns) | Min (ns) | Reason |
|---|---|---|---|
| dout, eout | 0.5 | 0.1 | the demultiplexer retimes on the same edge, and its outputs change about 0.15 ns after it at typical |
| cm_ok | 2.0 | 0.0 | asynchronous level into a two-stage synchroniser, so only the wire to the first stage is bounded |
| reg_addr, reg_write, reg_wdata | 1.2 | 0.5 | 30% of the period for the chip, whose registers sit behind a clock tree of their own |
| word, word_valid, lock, status, state, pi_code, reg_rdata | 1.2 | 0.0 | 30% of the period for the chip |
| pi_sel, pi_wt, dac_code, trim, cal_en | 0.5 | 0.0 | the slices retime the controls on an edge that slides over the whole period, so they only have to settle within the cycle |

rst_n and pd are asynchronous. pd only clears the reset synchroniser, whose release passes two stages. rst_n also releases most registers directly, and each of them then reloads the value it holds or one with no meaning yet, while the sequencer waits for the synchronised release two edges later. Both inputs therefore keep a bound of one period on the release (`set_max_delay -ignore_clock_latency`) so that every register leaves reset before the sequencer starts, and their hold check is dropped. Inputs are driven by an inv_2 (clk250 by a clkbuf_8) and outputs carry 20 fF.

Two requirements on the rest of the chip follow. The register port must not change earlier than 0.5 ns after the clk250 edge at our port at the fast corner, and the chip has 1.2 ns before the next edge at our port to take word and the status outputs.

## Floorplan

The core is square at 30% utilisation of the synthesised cells, with the platform's default power grid, tap cells and pin placement. Synthesis gives 8,570 cells (79,200 µm²). The repair buffers, hold delay cells, clock tree and tap cells of the routed result bring the placed cells to 43.7% of the core. At 40% utilisation and a placement density of 0.60, the placed cells reached 57% of the core and the detailed router still had 3,025 violations after its third iteration. That run was stopped there to save time, so it is not known whether it would have converged.

## Results

The figures below come from bench `flow` in the clean-clone sign-off run of cb7f056, from the routed layout as the flow's own OpenRCX extracted it, timed by the flow's final report with the 5% derate. The runs of the same files by hand and under `signoff sim` on the working tree before that commit gave the same figures to the last digit.

| Figure | Slow (ss_100C_1v60) | Fast (ff_n40C_1v95) |
|---|---|---|
| worst setup slack (ns) | -6.07 | 0.62 |
| worst hold slack (ns) | 0.18 | 0.06 |

| Figure | Value |
|---|---|
| detailed-routing violations | 0 |
| cells (no fill) | 15,278 |
| of which flip-flops, logic, repair buffers, clock tree, taps, antenna diodes | 1,278, 6,742, 3,431, 299, 3,515, 13 |
| cell area | 114,833 µm² |
| core area | 262,512 µm² (die 266,081 µm²) |
| shortest period at the slow corner | 10.07 ns |
| endpoints missing setup at the slow corner | 1,152 |

Setup fails at the slow corner by about 6 ns, on the loop filter's integral update, the PRBS checker's error count and the threshold search's arithmetic. No setting of the flow closes that gap, and the RTL needs pipelining (`doc/failures/flow-slow-corner-setup.md`). Until then the bench prints the negative slack and the row flow_setup stays open. Hold is met at both corners, after the register port's minimum input delay was set from the chip's launch (`doc/failures/flow-register-port-hold.md`). The detailed router reached 0 violations after eight iterations (5,564 after the first), and again in each of its two runs after an antenna repair.

The run by hand took 26 min 44 s of wall time and 49.7 CPU-minutes on 2 cores of an 8-core machine shared with other work, and 1.5 GB of memory at most. Detailed routing took 16 minutes of it, global routing with its timing repair 6 and the clock tree 2. The same flow run as bench `flow` under `signoff sim` took 27 min 44 s and 51.5 CPU-minutes, and in the clean-clone sign-off run of cb7f056, beside the four lanes, 30 min 9 s and 55.6 CPU-minutes. The bench allows 62 minutes, twice the latter.

## Figures

`build/bin/flowreport REPORTS LOGS` reads the flow's own reports, not a timing run of its own, and fails on a missing file, section or figure, on a garbled or infinite number, and on a corner without a constrained path.

| Figure | Source |
|---|---|
| setup_slack_ns, hold_slack_ns | the worst of the slow and fast lines in `reports/.../6_finish_corners.rpt`, written by `flow/corner_slack.tcl` in the final report's session, after extraction. The stock reports give only the worst corner, so this is the only place with both. The worst of the two must agree within rounding with `report_worst_slack` and the hold paths of `6_finish.rpt` |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | the same file, each corner |
| route_violations | the detailed router's count after its last iteration in `logs/.../5_2_route.log`, which must end with a completed run (the router runs again after each antenna repair) |
| cell_count, cell_area_um2 | `finish__design__instance__count__stdcell` and `__area__stdcell` of `logs/.../6_report.json` (tap, buffer and logic cells, no fill) |
| core_area_um2 | `finish__design__core__area` of the same file |

`tests/test_flowreport.cpp` runs the program on hand-written report excerpts in `tests/cases/flow_*`: a known worst slack with the worst corner listed first and listed second, negative slack with router violations left, and a missing corner, a line given twice, a garbled number, nan, an unconstrained corner, a missing section, a final report that disagrees, an unfinished router log, a garbled metric and missing files, each of which must fail.
