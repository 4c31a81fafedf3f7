Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again later by reading the plan and the specification. Each finding is listed below with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Findings R1 to R10 are those of the design review of the architecture. C1 and C2 come from the second reading of the plan. V1 to V6 come from the review of the first circuit, W1 to W5 from the review of the drawn array and the model, X0 to X5 from the review of the fine calibration, and Y1 to Y6 from the review of the plan for the comparator's calibration mode, which worked its cases through the plan before the mode was built.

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
     - The logic testbench around the model checks the decision edges, the frame timing and the codes of inputs at 64-code boundaries and at +1.37 V (row logic_bench). The convert testbench converts 1.37 V to 949 at tt.
   * - R4
     - The rounded mean of two one-sided flips could be a whole step off, and noise was as large as a step.
     - serious
     - C_C step of 0.14 LSB from repeated units, stored code (c_A + c_B + 1) >> 1 with searches that return the last code before the flip, comparator noise under 0.2 mV rms (estimate). The plan's claim of half a step holds only for whole-step residual offsets; the stored code can sit up to one step (0.14 LSB) from the balance. Since the fine null left both flips on one code, search B runs with the other side's fine code one above its null, which lifts its flip by about half a step, so the mean rounds the balance instead of truncating it (within about 0.8 step without noise).
     - The logic testbench (balance 10.01 stores 10; balance 15.55 with 2.5 steps of residual offset stores 16). The model testbench prints the stored-code error of each side against its noiseless balance beside the DNL for 20 seeds at every corner (rows model_dnl and model_sndr, doc/model.md). The bridge testbench at every corner.
   * - R5
     - The direction of each search step was implicit, so a wrong trim sign on side N could leave 47 mV of offset while the bridge testbench passed.
     - moderate
     - The controller keeps the six cases in one table, and CAL_ERR is set when a trim or flip code ends at the edge of its range.
     - The logic testbench plants offsets of +/-20 mV and bridge errors of +/-1 and +/-2 LSB on each side, with and without comparator noise, and checks the trim, flip and stored codes and CAL_ERR (row logic_bench). Since the fine null (W2) the cases with +/-2 LSB and +/-20 mV calibrate without CAL_ERR. A flipped entry of the table is a planted fault that the testbench catches.
   * - R6
     - RST_N released without a synchronizer could let part of the state leave reset a cycle late.
     - moderate
     - Two-flop reset synchronizer, asserted asynchronously and released synchronously.
     - The reset test releases RST_N at fifteen phases of CLK and in the middle of each side's calibration and of a conversion, and counts unknown outputs (row reset_test). The OpenROAD flow times recovery and removal of RST_N at the slow and fast corners with a 5 % derate (rows slack_slow and slack_fast, doc/flow.md).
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
     - C_BU of each side is sized from the extracted C_P1 and C_P2 and trimmed (-0.7 and -0.5 fF) from the codes that the bridge testbench stores with the real switches. The trim was first set to store 16 at tt, then lowered to -1.5 and -1.3 fF while the first calibration's flips lay a trim code apart, and set back once the fine null took that spread away, so that every flip keeps at least 8 codes from the ends of the range at every corner (doc/dac.md).
     - The bridge testbench prints the trim, fine, flip and stored codes at every corner with 5 seeds (rows calibration_range_margin and calibration_flip_spread).
   * - R10
     - A bit group written as one capacitor with m draws one mismatch value.
     - minor
     - One instance per unit in cells/cdac.sp.
     - cells/cdac.sp holds 130 cap_mim_m3_1 instances and no m. The cdac testbench of signoff/cdac.toml counts the units in the extracted netlist (row layout_unit_count, 130).
   * - C1
     - Claimed that both searches return the first code past the balance, so (c_A + c_B + 1) >> 1 rounds up twice and biases the code by up to 1.5 steps (balance 15.55, offset 2.5 steps, flips 19 and 14, stored 17).
     - wrong for this design
     - None. The binary search keeps a trial bit while the lower part is still heavier, so it returns the last code before the flip. The example gives flips 18 and 13 and stores 16, 0.45 step from the balance. The suggested (c_A + c_B) >> 1 would store 15.
     - The logic testbench runs this case with the offset of either sign.
   * - C2
     - No testbench measured the sampling of a moving input, so a switch whose boost is weak at high input could add input-dependent lag that the DC testbenches and the model miss.
     - serious
     - The bootstrap testbench measures the tracking lag of the largest and smallest groups at ten input levels at every corner (row sampling_lag, with lag_spread_ns printed beside it). The model samples each group at the input less its lag at that level times the input's slope.
     - The bootstrap testbench, every corner. The model's SNDR with a 499 kHz sine at every corner (row model_sndr).
   * - V1
     - The weight of the lower part moves with the level of MID (-0.22 to +0.26 LSB from MID = 0.1 V to 1.5 V at tt), and the bridge testbench measured it only in search A's condition.
     - serious
     - The bridge testbench measures the weight in search A's, search B's and the conversion's condition on each side, with mismatch, and weight_error_lsb is the worst of the six. The residual is accounted for in doc/dac.md.
     - The bridge testbench, every corner, 5 seeds (row bridge_error). The model carries the switch capacitance of MID and LOW against level, and its DNL covers every 64-code boundary (row model_dnl).
   * - V2
     - Comparator noise is about three quarters of a C_C step, and no transistor testbench can show it.
     - serious
     - The model calibrates through the real controller with noise on every decision.
     - The model testbench with noise on every decision of the calibration, 20 seeds at every corner (rows model_dnl and model_sndr), printing the stored-code error of each side. The logic testbench with a noisy comparator.
   * - V3
     - The plates of on C_C units dip below VSS during calibration because MID falls in 0.15 ns.
     - moderate
     - The VSS resets of MID and LOW turn on over 2 ns, the C_C lines switch ahead of the drivers, and the ground device of each C_C unit turns off about 0.5 ns after its link turns on, so that a unit turning off while MID falls keeps its plate at VSS (eight attempts in doc/dac.md). On the drawn array the lowest plate is -0.094 V (ss_cold and tt) and -0.093 V (ff_hot) with 5 seeds in the sign-off run of README.md.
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
   * - W1
     - The calibration resolved below the comparator's noise: the model's stored codes lay -2.1 to +2.2 C_C steps from the noiseless balance, and its worst calibrated DNL was 0.41 LSB against 0.29 LSB with C_C held at 16.
     - serious
     - The fine null and the windowed search B (W2) take the trim's residual out of the flips. The model prints the DNL with C_C at the noiseless balance and the calibration's loss beside the calibrated DNL. Four attempts are recorded in doc/model.md (the fine null, an unbiased rounding, the comparator's noise halved in the model, search B's extra fine code); the stored code stays more than one step from the balance on some seeds until the comparator's noise is about halved, so the row is listed in signoff/pending with its figures. The model's worst DNL lies at code 511, where the drawn array's H groups leave a systematic -0.2 LSB that no calibration of the bridge reaches (doc/dac.md). Once the VSS strip between the sides (W2) took the coupling out of the calibration, model_dnl was met again at every corner over 20 seeds (worst 0.471 LSB at tt in the `.ci/run` of commit 56556e7), and with the H units drawn equal (X0) the systematic part at code 511 is gone.
     - The model testbench with noise on every decision, 20 seeds at every corner (row model_stored_code_error, the stretch row model_dnl_stretch printed). The logic testbench's noisy cases.
   * - W2
     - The offset null trimmed in steps of one LSB, so the two flips of a side straddled the balance by up to a trim code, and at ff_hot the nominal flips were 27 and 3.
     - serious
     - The cause was found with an instrumented bridge testbench and recorded in doc/controller.md: the null's first trial was a step of zero, decided by the comparator's own offset, and one trim code is 12 to 17 C_C steps, not 6.7; leakage and settling play no part. A 5-bit fine trim on each TOP (cells/finetrim.sp) and a fine null below the coarse null leave under one C_C step of offset, search B runs in a window of 16 codes around search A's flip, and C_BU was centred again (-0.7 and -0.5 fF).
     - The bridge testbench with the extracted array at every corner with 5 seeds (rows calibration_range_margin, calibration_flip_spread and calibration_plate_floor). The logic testbench with its +/-2 LSB and +/-20 mV cases unchanged (row logic_bench). calibration_flip_spread read 4 codes on one ff_hot seed after search B's extra fine code (R4). An instrumented bridge testbench at ff_hot then showed the side under test moving the other side's TOP by +0.17 mV in search A and -0.18 mV in search B, mostly through 5.3 fF between the two LOW columns; a VSS strip between them (doc/dac.md, doc/layout.md) brought the spread to 1 to 3 codes at every corner, with four attempts in doc/controller.md, and the row cross_side_node_coupling of signoff/cdac.toml holds the drawing.
   * - W3
     - The model's comparator had no term for an offset that moves between the null and the searches, and the agreement testbench compared only conversion codes.
     - serious
     - The model calibrates with the new controller and carries the fine trim, and both testbenches print the trim, fine, flip and stored codes of each side. doc/model.md says where the model cannot follow the transistors (the reset residue on TOP, the junction charge of a switching C_C unit).
     - The agreement testbench at every corner without mismatch (row model_flip_spread_agreement, at most two codes).
   * - W4
     - The transfer sat one LSB low (0 V converted to 510), R9 and the controller note's bound on the flips were out of date, and the bootstrap's n-well was modelled with the wrong junction.
     - minor
     - Side N's fine trim holds a centring code through the conversion cycles, which lifts the transfer by one LSB (doc/controller.md). R9 and the bound on the flips are brought up to date. The well junction goes with W5 and is not mended here.
     - The convert testbench at every corner (row convert_offset_error, at most 0.5 LSB). The logic testbench checks the transfer floor(512 + 512 (VINP - VINN) / VREF). The well junction: the next piece of work, with bootstrap_device_voltage read again.
   * - W5
     - The comparator and the sampling switches are simulated as schematics with estimated wiring, so an asymmetric route or a boost lost to the bottom plate's parasitic cannot show.
     - moderate
     - None yet. The next piece of work draws both blocks and simulates the converter with the three drawn blocks extracted.
     - The next piece of work: signoff/comparator.toml and signoff/bootstrap.toml on the extracted blocks, and the converter's rows with them. Not covered now.
   * - X0
     - The drawn H groups carried unequal fringe per unit (5.680, 5.710, 5.743 and 5.711 fF for bits 9 to 6) and unequal coupling to MID, which left a systematic -0.2 LSB at code 511 and -0.1 LSB at 255 and 767 that the bridge calibration cannot see. model_dnl read 0.53 LSB on seed 12 and was moved into signoff/pending, although a row once met must fail CI when it is missed.
     - serious
     - Every H unit now has the same neighbours, the same share of TOP's lanes and no MID plate beside it (doc/dac.md, doc/layout.md). The H group testbench reads the largest error 0.029, 0.026 and 0.034 LSB at tt, ss_cold and ff_hot against 0.207, 0.181 and 0.238 LSB on the previous drawing. The bridges were re-centred on the new read-back values. model_dnl is out of signoff/pending.
     - Row h_group_weight_error of signoff/cdac.toml (scripts/hgroups.py on the extracted array, at most 0.1 LSB at every corner). Row model_dnl at every corner over 20 seeds.
   * - X1
     - CAL_ERR is raised when a side's two flips lie more than 6 codes apart, and the noise of the fine null's residual spreads them, so good parts raise it: 3 of the 20 ff_hot model runs of the reviewed sign-off run, and 1 of 60 (ff_hot seed 7, side N flips 11 and 18) in the `.ci/run` of commit 56556e7.
     - serious
     - The rule on flips far apart is removed. CAL_ERR rises only for a trim or fine code at an end of its range or both flips of a side at the same end of the C_C range (Y1). Every calibration decision is taken in the comparator's calibration mode, at about 0.72 of the conversion mode's noise. The stored code still lies more than a step from the balance on some seeds (row model_stored_code_error, listed with its attempts and budget in doc/model.md and doc/controller.md).
     - Row model_cal_err (runs of the model testbench that raise CAL_ERR, 0 of 20 seeds at every corner). The logic testbench's case of calibration noise at the extracted array's ratio to the C_C step at ff_hot, 50 seeds. Rows calibration_flip_spread and model_stored_code_error.
   * - X2
     - The datasheet's offset error is one nominal convert run, while the comparator's offset (2.56 mV sigma) passes into the transfer untrimmed: in the model a seed with +6.15 mV reads -2.31 LSB.
     - moderate
     - The model testbench prints offset_error_lsb, the code of the best-fit line through the calibrated transitions at 0 V less 511.5, and the datasheet gives its sigma and worst over the 20 seeds at each corner beside the nominal transistor figure.
     - tests/test_offset.py: an ideal transfer, shifted transfers, a gain error about 0 V, gain and shift together, one wide code, and a missing transition, a falling transfer and a short record that fail.
   * - X3
     - The model found its transitions from a ramp of 17 conversions a code, so every DNL figure was a multiple of 1/17 LSB and a seed could pass or fail the 0.5 LSB limit on the ramp's grid alone.
     - moderate
     - The model testbench brackets every transition on a grid of 1 LSB and halves each bracket to 1/128 LSB (benches/model/transitions.sv), in about 8,700 conversions a transfer against 17,754 for the ramp. scripts/linearity.py takes the DNL and INL from the transitions and refuses a record with a transition missing, garbled, unresolved or known to worse than 1/64 LSB.
     - tests/test_bisect.py: set transitions read back to 1/128 LSB, one code twice as wide, two codes swapped, a transfer wider than the search, and garbled or missing records. Rows model_dnl, model_dnl_uncal, model_dnl_nominal and model_dnl_stretch on the new measure.
   * - X4
     - CI took 52 minutes (3113 s at commit 2174b10) against its aim of 30. The model testbench's 63 runs cost about 8,500 CPU-seconds, of which 2,100 went to a ramp that feeds no row, and the agreement testbench started last.
     - moderate
     - The model runs in Verilator, built once with the other build products and reading its parameters at run time, the ramp at the noiseless balance moved to `make model-balance`, and the transition search halves the model's conversions. No seed, corner, input or row was cut. signoff starts the runs in the order of the rows that use them, the locked rows first, so the agreement testbench, whose row stands late in the locked list, still starts after the model's runs. The note that the configuration starts its longest testbenches first was wrong and is corrected.
     - README.md, Run times: the `.ci/run` of commit 56556e7 took 1664 s on 8 cores on a clean clone with an empty HOME, against 3113 s. The `.ci/run` of commit 013fead, with the crossing rows and the calibration mode, took 1848 s, 48 s over the aim, with one helper's simulation beside it.
   * - X5
     - At ff, 85 C and 1.71 V the bridge testbench's seed 1 takes MID_N to -0.102 V in side N's calibration, with the C_C plates at -0.103 V, so both calibration floors are missed at this crossing, which is outside the corners of the specification.
     - minor
     - The edge was found: bit 4 turns off at a pre edge of search A while MID_N stands at 1.13 V, and its link closes while the ground device still holds the plate at VSS, which takes about 89 fC out of MID (doc/switches.md, Design failures). A switch that closes the link first and opens the ground device one gate later met both floors at the crossing (-0.022 V and -0.075 V), but widened the flip spread at ff_hot to 4 codes in the sign-off run of commit 5a9aae2, so it was taken out. The two floors at the crossing are listed in signoff/pending.
     - Rows calibration_node_floor_ff_1v71, calibration_plate_floor_ff_1v71 and bridge_error_ff_1v71 of signoff/ginkgo.toml, the bridge testbench at ff_hot with VDDA and VDDD at 1.71 V on seeds 1 and 2 (doc/crossings.md).
   * - Y1
     - The planned rule raised CAL_ERR for any flip at an end of the C_C range. The logic testbench's case noisy_offset_20_mv_bridge_p_minus_2_n_plus_2_lsb has side P's balance at 2.10 and flips 0 and 1, a usable part, and raised CAL_ERR under that rule, so the check calibrates_without_cal_err failed. A Monte Carlo of a part at balance 2.1 flagged 7 to 16 % of such parts at 0.96 to 1.8 steps of noise a decision.
     - serious
     - CAL_ERR rises for a trim or fine code at an end of its range, or for both flips of a side at the same end of the C_C range, as before. Only the rule on flips more than 6 codes apart was removed.
     - The logic testbench's cases with +/-2 LSB of bridge error and +/-20 mV calibrate without CAL_ERR (row logic_bench). Row model_cal_err.
   * - Y2
     - Without the rule on flips far apart, CAL_ERR no longer flags a wrong search direction: with the planted fault that flips search B's direction on side N, side N ends with flips 16 and 8, 10 and 2 or 18 and 25, all with CAL_ERR low. The fault's header and the argument of R5 said that CAL_ERR rises.
     - moderate
     - A wrong direction is a design error, which the logic testbench catches (118 failed checks with the fault), not a defect of a part. The fault's header and doc/controller.md now say so.
     - The planted fault tests/faults/sign_table_search_b_side_n.patch, which row logic_unlisted_failures must fail.
   * - Y3
     - A lone PMOS switch (gate at 0, bulk at VDDA) between dp and the calibration capacitor stops conducting once dp falls below about 1 V (1/0.15 um at ss_cold: 4.7 kohm at 1.7 V, 26 kohm at 1.2 V, 775 kohm at 1.0 V), so the far plate stopped at 1.00 V at ss_cold and the planned mode read 310, 274 and 197 uV at ss_cold, tt and ff_hot, noisier than the conversion mode. Five-fold ideal capacitors gave only 0.66 to 0.73 of today's noise, not 1/sqrt(5).
     - serious
     - Transmission gates of low-Vt devices (NMOS 1/0.15, PMOS 1/0.5) join four MIM units to dp and dn. The flicker noise of the input pair sets the floor, so the mode reaches about 0.72 of the conversion mode's noise (doc/comparator.md).
     - benches/blocks/comparator_noise.sp prints noise_uv and noise_cal_uv at every corner, and the model testbench takes both in every run.
   * - Y4
     - The noise testbench could give neither mode's figure on the new cell. In the calibration mode its 12 ns transient ended before the window did ("integration window not found"), and in the conversion mode at tt the floating far plates gave one frozen point 3.3e9 V^2 (noise_uv = 3.3e10), which the model would have taken.
     - serious
     - The deck holds the far plates at their frozen levels, runs 108 ns of reset and a 35.7 ns evaluation, and prints an error line, not a figure, for a point that is not sound. The model testbench estimates each mode's noise on the nominal comparator, since with a sample's mismatch the two modes need inputs at their own offsets.
     - The model testbench fails a run whose noise deck prints no figure.
   * - Y5
     - The plan's budget of the stored code quoted the median of the largest error over 120 draws, while the row takes the worst of 20 seeds at each corner, left out the bias of the searches (V1), implied that only ff_hot would miss, and claimed that the mode would halve the error.
     - moderate
     - The budget in doc/controller.md (Noise of the stored code) comes from the model itself, with the worst of 20 seeds at each corner over five sets of noise draws, the noiseless floor included.
     - doc/controller.md and doc/model.md, row model_stored_code_error.
   * - Y6
     - The plan said that the far plate of an off switch stays near VDDA. Its junction only clamps it above VDDA, so when CAL fell it was left at 0.65 to 1.0 V.
     - minor
     - A 0.42/0.15 PMOS holds each far plate at VDDA while CAL is low.
     - The comparator_delay testbench runs the conversion mode after the calibration mode (doc/comparator.md).
