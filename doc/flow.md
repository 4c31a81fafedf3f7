# Controller flow

The controller (rtl/ginkgo_ctrl.sv, top ginkgo_ctrl) is taken from RTL to a routed sky130hd layout by the stock OpenROAD-flow-scripts of the kit, with no generator or router of the project's own. flow/run.sh runs the flow, times the routed design once with the slow Liberty and once with the fast one under a 5 % derate, and prints the figures that the flow rows of the specification judge.

## Running the flow

Run the script from the project's root:

    make flow

It needs GNU make, Yosys, OpenROAD, KLayout and the flow scripts under `FLOW_HOME` (default /opt/orfs/flow), and it reads the Liberty files from `PDK_ROOT` (default /opt/pdk). All output goes to the folder in `SIGNOFF_DIR` when that is set, else to build/flow. The script first empties the flow's logs, objects, reports and results there, so every run starts from the RTL. The flow runs on two threads.

The script prints its progress and then these figure lines.

| Figure | Meaning | Source |
|---|---|---|
| route_violations | Violations left by the detailed router | the route step's metrics, checked against its DRC report |
| slack_slow_ns | Worst of setup, hold, recovery and removal slack with the slow Liberty | flow/report.tcl on 6_final.odb and 6_final.spef |
| slack_fast_ns | The same with the fast Liberty | flow/report.tcl |
| area_um2 | Standard-cell area, tap cells included and fill cells excluded | the final report's metrics |
| die_area_um2 | Die area | the final report's metrics |

The script exits non-zero when the flow or a timing run fails, when a report or metric is missing or unreadable, or when any of the four checks finds no path. A missing DRC report is an error, never 0. The flow bench of signoff/ginkgo.toml runs the same script as a command with no corners, since it times its own two corners.

| File | Content |
|---|---|
| flow/run.sh | Runs the flow, the two timing runs and the figures |
| flow/config.mk | Design configuration of the flow |
| flow/constraint.sdc | Constraints, read by the flow and by the timing runs |
| flow/post_cts.tcl | Timing repair once the clock tree is built |
| flow/tie_padding.tcl | Padding of the tie cells before each legalisation |
| flow/report.tcl | Timing of the routed design at one corner |
| flow/figures.py | Reads the flow's metrics and the timing results, prints the figures. Its tests are in tests/test_flow_figures.py |

## Constraints

CLK runs at 14 MHz, a period of 71.4 ns. The two falling-edge flops (the reset cut and SAMPLE) take state that the rising-edge registers settled half a cycle earlier, and they are timed as the half-cycle paths that they are, with no exception.

| Port | Constraint | Reason |
|---|---|---|
| CLK | 71.4 ns, uncertainty 0.25 ns setup and 0.1 ns hold, driven by a buf_4 | |
| COMP | Valid within 25 ns of the falling edge, no change within 0.5 ns after it, driven by a buf_2 | The comparator decides in the low half and holds its result in its SR latch. It settles 6.4 ns after its clock at ss_cold in the conversion mode, and 16.8 ns (20.9 ns for a 1 uV input) in the calibration mode (Comparator, Timing), so 25 ns holds in both and the logic still has 10.7 ns to the next rising edge |
| RST_N | Between 1 ns and 35.7 ns after the rising edge, driven by a buf_4 | The synchronizer takes a release at any time, but timing RST_N against CLK makes OpenSTA check recovery and removal at both synchronizer flops and, behind them, at every flop that the synchronizer resets |
| Every output | Settled within 10 ns of either clock edge, no change within 0.5 ns after it, load 30 fF | The lines drive kit buffers of the analog top, which then need the remaining 25.7 ns of the half cycle to move the DAC and the switches. SAMPLE and the cut of the reset lines move on the falling edge and the other lines on the rising one, so the budget holds against both edges. cmp_en gates the comparator clock behind the analog top's own buffer of CLK, so no line may move before the edge has passed that buffer |

The load is the largest kit input on a line (inv_2, 4.5 fF) and about 150 um of route.

## Corners and derate

The flow repairs both corners at once (CORNERS = slow fast), and the timing runs load one corner at a time.

| Corner | Liberty | Reason |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | Below the specification's 1.71 V. At 1.60 V the cells are slower cold than hot. On an earlier layout it gave 2.22 ns of setup slack against 3.04 ns with ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | Above the specification's 1.89 V. It gave less hold slack than ff_100C_1v95 (0.11 ns against 0.12 ns) |

The constraints carry a derate of 5 % on cell and net delays (0.95 early, 1.05 late), so the flow repairs against it, and flow/report.tcl applies it again before it times the design. The timing runs use the parasitics that the flow extracts from the routed design with its OpenRCX rules, one nominal set for both corners.

The flow's own repair right after the clock tree is turned off (SKIP_CTS_REPAIR_TIMING = 1), and flow/post_cts.tcl repairs in its place. It reads the constraints again with `::clock_tree_built` set, so that the clock propagates through the built tree, repairs setup and hold at both corners with a hold margin of 0.1 ns, and legalises the placement.

## Results

The controller grew with the fine calibration (fine codes, search B's window offset, the fine trim lines). In the `.ci/run` of commit 2174b10 the flow testbench printed route_violations 0, slack_slow_ns 0.385 ns, slack_fast_ns 0.095 ns, area_um2 12276.8 um2 and die_area_um2 26902.6 um2, and Yosys gives 146 flip-flops. The tables below are from the earlier, smaller controller and were not measured again in detail.

The figures below come from `flow/run.sh` run alone into build/flow, with Yosys 0.69 and OpenROAD 26Q2, and the flow bench under `signoff sim` printed the same figures. The three flow limits of the specification are met.

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| Setup slack | 3.086 ns | 8.677 ns | |
| Hold slack | 0.601 ns | 0.110 ns | |
| Recovery slack | 33.059 ns | 34.634 ns | |
| Removal slack | 0.500 ns | 0.434 ns | |
| Worst of the four (slack_slow_ns, slack_fast_ns) | 0.500 ns | 0.110 ns | at least 0 |

| Figure | Value | Limit |
|---|---|---|
| route_violations | 0 | 0 |
| area_um2 | 9325.2 um2 | |
| die_area_um2 | 20091.6 um2 (141.7 um square) | |

The synthesised netlist has 118 flip-flops and 7590 um2 of cells at the typical corner. Tap cells, clock buffers, port buffers and the hold repair bring the routed design to 9325 um2.

The longest path runs from COMP through the adder of the stored code to cc_n[3], with 3.09 ns left of its 10.7 ns at the slow corner. The least slack at the slow corner is the removal check of both synchronizer flops from RST_N (0.50 ns). Right after the clock tree these checks missed by up to 0.59 ns, because RST_N may arrive 1 ns after the edge while the tree delays the clock at the flops by about 1 ns and the removal time adds about 0.8 ns. The repair after the tree put delay cells on RST_N. RST_N reaches the second synchronizer flop with 35.23 ns of recovery slack. At the fast corner the least slack is the hold of SAMPLE against the 0.5 ns window after the falling edge and of the synchronizer's second flop (0.11 ns each).

The flow takes 280 to 300 s on two threads, and the two timing runs a few seconds more. The detailed router takes 160 to 190 s of that. It starts from 550 to 650 violations and clears them in its fifth iteration.

## Flow failures

| Failure | Cause | Fix |
|---|---|---|
| ABC ran without a clock period (clock_period.txt empty, no -D) | The flow guesses the period by matching `-period` in the SDC, which took the text `$period`, and make then expanded it to nothing | config.mk gives ABC_CLOCK_PERIOD_IN_PS = 71400. The netlist came out the same |
