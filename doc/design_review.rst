Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again later by reading the plan and the specification. Each finding is listed below with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Findings R1 to R10 are those of the design review of the architecture. C1 and C2 come from the second reading of the plan. V1 to V6 come from the review of the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every section sampled the input, so at +1.37 V MID fell to -0.48 V and LOW_N rose to 2.23 V, the reset switches conducted and the fit bent.
     - serious
     - Only H and C_S sample. M, L and the dummy hold 32 LSB, MID is reset to VCM and LOW to VREF (P) or VSS (N), and C_S goes to VREF/2.
     - The convert testbench prints node_min_v and node_headroom_v over the frames (rows convert_node_floor and convert_node_headroom). The sweep testbench takes the input to +/-1.6 V at tt and ff_hot (`make sweep`, results in doc/dac.md).
   * - R2
     - Calibration steps took MID and LOW to 2.33 V and -0.73 V, and floating C_C plates were pulled below VSS.
     - serious
     - MID and LOW are reset to VSS before a rising step and to VREF before a falling one, and an off C_C unit ties its plates to MID. The C_C lines are delayed behind the drivers so a unit does not switch while MID is moving (doc/dac.md).
     - The bridge testbench prints node_min_v, node_headroom_v and cc_plate_min_v over calibration at every corner with mismatch (rows calibration_node_floor, calibration_node_headroom and calibration_plate_floor).
   * - R3
     - The frame took 11 decisions for 10 bits, and the decision at cycle 4 came before the first code was applied.
     - serious
     - The edge of cycle 4 takes no decision; cycles 5 to 13 take bits 9 to 1 and cycle 0 takes bit 0.
     - tests/test_ctrl.sv checks the decision edges and the frame timing; the convert testbench converts 1.37 V to 949 at tt.
   * - R4
     - The rounded mean of two one-sided flips could be a whole step off, and noise was as large as a step.
     - serious
     - C_C step of 0.14 LSB from repeated units, stored code (c_A + c_B + 1) >> 1 with searches that return the last code before the flip, comparator noise under 0.2 mV rms (estimate). The plan's claim of half a step holds only for whole-step residual offsets; the stored code can sit up to one step (0.14 LSB) from the balance.
     - tests/test_ctrl.sv (balance 10.01 stores 10; balance 15.55 with 2.5 steps of residual offset stores 16); the bridge testbench at every corner; comparator noise in doc/comparator.md. The model that prints the residual of each side beside its DNL is not built yet.
   * - R5
     - The direction of each search step was implicit, so a wrong trim sign on side N could leave 47 mV of offset while the bridge testbench passed.
     - moderate
     - The controller keeps the six cases in one table, and CAL_ERR is set when a trim or flip code ends at the edge of its range.
     - tests/test_ctrl.sv plants offsets of +/-20 mV and bridge errors of +/-1 LSB on each side. Its four cases with +/-2 LSB and +/-20 mV end in CAL_ERR and are listed misses (see below).
   * - R6
     - RST_N released without a synchronizer could let part of the state leave reset a cycle late.
     - moderate
     - Two-flop reset synchronizer, asserted asynchronously and released synchronously.
     - tests/test_ctrl.sv releases RST_N at five phases of CLK and checks for unknown outputs. The Icarus reset test and the flow's recovery slack are not built yet.
   * - R7
     - A bootstrap pull-down cascode with its gate at VDDA saw 2.0 to 2.1 V at ff_hot with a 1.6 to 1.7 V input.
     - moderate
     - The cascode's source is pulled to VDDA while tracking and the cascode sits in an isolated p-well tied to its source. Turn-off runs in a fixed order from one delay chain (doc/switches.md).
     - The bootstrap testbench prints max_device_v with 1.6 V and 1.7 V inputs at every corner (row bootstrap_device_voltage). Gate to bulk of the switches and of the input device is excepted and printed apart.
   * - R8
     - The whole-converter runs were not budgeted against the CI time.
     - moderate
     - The convert testbench was timed alone at tt first, and the bridge testbench starts from the operating point.
     - Run times in README.md.
   * - R9
     - Off C_C switches add capacitance that extraction of the array alone does not show, so the stored code moves from 16.
     - minor
     - C_BU is trimmed from the code that the bridge testbench stores at tt with the real switches (doc/dac.md).
     - C_BU of each side was resized from the extracted C_P1 and C_P2 and the code that the bridge testbench stores at tt (doc/dac.md). The bridge testbench prints the stored codes at every corner.
   * - R10
     - A bit group written as one capacitor with m draws one mismatch value.
     - minor
     - One instance per unit in cells/cdac.sp.
     - cells/cdac.sp holds 130 cap_mim_m3_1 instances and no m. The cdac testbench of signoff/cdac.toml counts the units in the extracted netlist (row layout_unit_count, 130).
   * - C1
     - Claimed that both searches return the first code past the balance, so (c_A + c_B + 1) >> 1 rounds up twice and biases the code by up to 1.5 steps (balance 15.55, offset 2.5 steps, flips 19 and 14, stored 17).
     - wrong for this design
     - None. The binary search keeps a trial bit while the lower part is still heavier, so it returns the last code before the flip. The example gives flips 18 and 13 and stores 16, 0.45 step from the balance. The suggested (c_A + c_B) >> 1 would store 15.
     - tests/test_ctrl.sv runs this case with the offset of either sign.
   * - C2
     - No testbench measured the sampling of a moving input, so a switch whose boost is weak at high input could add input-dependent lag that the DC testbenches and the model miss.
     - serious
     - The bootstrap testbench measures the tracking lag of the largest and smallest groups at four input levels at every corner (row sampling_lag, with lag_spread_ns printed beside it). Applying the measured lag in the model's sampling waits for the model.
     - bootstrap testbench, every corner. The model part is listed in signoff/pending.
   * - V1
     - The weight of the lower part moves with the level of MID (-0.22 to +0.26 LSB from MID = 0.1 V to 1.5 V at tt), and the bridge testbench measured it only in search A's condition.
     - serious
     - The bridge testbench measures the weight in search A's, search B's and the conversion's condition on each side, with mismatch, and weight_error_lsb is the worst of the six. The residual is accounted for in doc/dac.md.
     - The bridge testbench, every corner, 5 seeds (row bridge_error). Carrying the capacitance of MID against its level into the model waits for the model.
   * - V2
     - Comparator noise is about three quarters of a C_C step, and no transistor testbench can show it.
     - serious
     - The model calibrates through the real controller with noise on every decision.
     - Not built yet: the model and its DNL and SNDR rows are listed in signoff/pending.
   * - V3
     - The plates of on C_C units dip below VSS during calibration because MID falls in 0.15 ns.
     - moderate
     - The VSS resets of MID and LOW turn on over 2 ns, and the C_C lines switch ahead of the drivers (six attempts in doc/dac.md). On the drawn array the lowest plate was -0.092 V at ff_hot, and -0.107 V once the stored code was centred lower to keep calibration off CAL_ERR at ff_hot, so the row is listed as missed.
     - Row calibration_plate_floor, every corner, 5 seeds.
   * - V4
     - The convert testbench took 16 to 39 minutes a corner, which leaves no room for the agreement testbench.
     - serious
     - One C_C switch a bit with its devices repeated by m on the kit devices, checked equal to the repeated unit switches, and a convert testbench of one frame an input with an earlier release of RST_N.
     - The run times of the old and new convert testbench side by side in README.md; the ccswitch block testbench (repeat_error_pct) and the bridge testbench.
   * - V5
     - The corners had not met the crossings.
     - moderate
     - Each block's shortest testbench was run at slow and cold, fast and hot at low supply, and passives against transistors. The VREF reset switches leaked 11 nA at fast, hot and 1.71 V and became high-threshold devices.
     - doc/crossings.md, run outside CI.
   * - V6
     - The convert testbench stated its input schedule twice.
     - minor
     - The schedule is stated once, in the sources. measure.py finds it in the input waveform.
     - tests/test_measure.py and the convert testbench.

