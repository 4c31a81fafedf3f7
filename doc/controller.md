# Controller

The controller (rtl/ginkgo_ctrl.sv) is a synchronous SystemVerilog block on the 14 MHz clock. It contains a two-flop reset synchronizer, a sequencer that runs the start-up calibration and then the conversion frames, the SAR register, the trim and C_C code registers, and the output register. All state changes on the rising edge except two flops on the falling edge (SAMPLE and the reset cut, described below). Yosys reads it with `read_verilog -sv` and `synth -top ginkgo_ctrl` gives 147 flip-flops and no latch.

Every output is a flip-flop output, except the eleven reset lines. Each reset line is the AND of a rising-edge level flop and the inverted falling-edge cut flop. The two inputs of that gate never switch on the same edge, so the reset lines are free of glitches.

## Start-up

Edges are counted as the rising CLK edges after RST_N rises. RST_N asserts every flop at once, and the synchronizer releases the state two edges later.

| Event | Edge |
|---|---|
| Synchronizer releases the state | 2 |
| Calibration of side P starts (its first pre cycle) | 3 |
| Side P's code is stored, calibration of side N starts | 43 |
| Side N's code is stored, CAL_DONE rises, cycle 0 of the first frame | 83 |
| First DRDY | 97 |

A release that falls inside the synchronizer's setup window can move all of these one edge later. While RST_N is low, and until edge 3, the lines sit at a safe idle level. The idle level has the TOP reset high, MID reset to VCM and LOW reset to VSS on both sides, SAMPLE low, the drivers on, the comparator in its calibration mode (cmp_cal high), both fine trims at 0, and every code 0 except C_C, which is 16 on both sides. Calibration takes 80 cycles, 5.7 us.

## Conversion frame

A frame is 14 cycles. Cycle k starts at the rising edge of cycle k.

| Cycle | Lines |
|---|---|
| 0 | The edge takes bit 0, updates DOUT and sets DRDY for one cycle. drv_on and cmp_en fall. rst_top, mid_cm_p, mid_cm_n, low_hi_p and low_lo_n rise. M, L and the dummy take the sampling pattern (side P 011, 111, 1; side N 100, 000, 0). SAMPLE rises at the falling edge |
| 1, 2 | No change |
| 3 | The edge drops the five resets (the sampling instant). SAMPLE falls at the falling edge |
| 4 | drv_on and cmp_en rise. Side P takes 1000000000 and side N its complement. C_S is 10 on both sides, the dummies stay (P 1, N 0). No decision is taken |
| 5 to 13 | The edge of cycle k sets bit 14 - k to NOT comp and sets the next bit to 1 |

Side N always holds the complement of side P on H, M and L. H holds its last code through cycles 0 to 3, while its drivers are off. C_C holds the stored codes, and mid_lo, mid_hi, low_lo_p and low_hi_n stay low. The first frame after calibration starts at edge 83 and has no DRDY.

## Calibration

Each side takes 40 cycles: 20 two-cycle trials, with no set-up cycle. In the pre cycle (even cycle) the pre pattern is applied with the resets high, and the resets fall at its falling edge. In the test cycle (odd cycle) the test pattern is applied, and cmp_en is high so that the comparator decides in the low half. The next rising edge takes the decision and starts the next trial. SAMPLE stays low and drv_on high. H bits 9 to 7 are 0 and C_S is 10 on both sides throughout.

In the tables, S is the side under test and O the other side. Lower part means M, L and the dummy of S. Trim means O's M and L (bits 5 to 0), with O's dummy at 0. Fine means O's fine trim (cells/finetrim.sp), a 5-bit bank that raises O's TOP by about 0.09 to 0.11 mV a code; it is 0 in every pre cycle and outside calibration, except for the centring code of side N in the conversion cycles (below).

| Step | Trials | Pre pattern | Test pattern | Resets of S | Resets of O |
|---|---|---|---|---|---|
| Coarse null | 6 | S all 0, trim 100000, fine 0 | trim = trial code, fine 8 | MID to VCM, LOW to VSS | MID to VCM, LOW to VSS |
| Fine null | 5 | S all 0, trim 100000, fine 0 | trim = found code, fine = trial code | MID to VCM, LOW to VSS | MID to VCM, LOW to VSS |
| Search A | 5 | lower part 0, bit 6 = 1, trim 100000, fine 0 | lower part all 1, bit 6 = 0, trim and fine = found codes | MID and LOW to VSS | MID to VCM, LOW to VSS |
| Search B | 4 | lower part all 1, bit 6 = 0, trim 100000, fine 0 | lower part 0, bit 6 = 1, trim = found code, fine = found code + 1 (31 stays 31) | MID and LOW to VREF | MID to VCM, LOW to VSS |

S's C_C code is 16 in the two nulls. In a search it takes the trial code at the pre edge and keeps it through the test cycle. While side P is calibrated, side N's C_C stays at 16. While side N is calibrated, side P holds its stored code. The coarse null searches 6 bits from 100000, the fine null 5 bits from 10000 and search A 5 bits from 10000. Search B searches 4 bits over a window of 16 codes, from c_A - 8 to c_A + 7, clamped to 0 to 15 or 16 to 31 at the ends of the range; its first trial is c_A.

### Direction of the search cases

The controller keeps the trial bit when comp equals the level in this table. Otherwise it clears the bit.

| Step | S = P | S = N |
|---|---|---|
| Coarse null (bit of the trim code) | 1 | 0 |
| Fine null (bit of the fine code) | 1 | 0 |
| Search A (bit of S's C_C code) | 1 | 0 |
| Search B (bit of the window offset) | 0 | 1 |

A larger trim code and a larger fine code both raise O's TOP, so the two nulls share a level. A larger C_C code lowers the weight of the lower part. Each search returns the last code before the decision flips, which is floor(balance + r) in one search and floor(balance - r) in the other, with r the offset left after the fine null, in C_C steps. The stored code is (c_A + c_B + 1) >> 1. CAL_ERR rises with CAL_DONE if any trim code ended at 0 or 63, any fine code at 0 or 31, or both flips of a side at the same end of the C_C range (0 and 0, or 31 and 31). Both flips at one end mean a balance outside the range. A single flip at an end is a balance within about a code of that end, which the stored code still holds, as in the logic testbench's case of -2 LSB of bridge error on side P (balance 2.1, flips 0 and 1). The distance between the two flips raises nothing, since the noise of the nulls spreads it (design review X1). A wrong direction in the table above is caught by the logic testbench, not by CAL_ERR.

### Offset left by the nulls

The coarse null steps one LSB of the lower part, 1.40 mV at TOP on the transistors, and stops one code short of its flip, so it leaves up to 1.40 mV. Its test cycles carry fine code 8, so that the fine null finds the remainder above 8: with 0.09 to 0.11 mV a fine code, one coarse step is 13 to 16 fine codes, and the fine code lands from 8 to about 24. The fine null stops one code short of its flip too, so r is under one fine code, 0.09 to 0.11 mV, which is 0.4 to 0.6 of a C_C step of the searches (0.16 to 0.23 mV between TOP_P and TOP_N near code 16). The two flip codes therefore lie within about two codes of each other, and search B's window of 16 codes holds its flip with noise to spare.

### Rounding of the stored code

With r that small, both searches often return the same code, the floor of the balance, and the rounded mean (c_A + c_B + 1) >> 1 then truncates the balance: the stored code lay on average half a step below it and up to a whole step. In search B the other side's fine code is therefore one above the null. That lifts search B's flip by one fine step, f, about half a C_C step, and leaves search A's, so the mean of the flips lies between balance + f/2 - 1 and balance + f/2, and the stored code within about 0.8 step of the balance without noise, rounded rather than truncated. The rounding cases of the logic testbench keep their codes (balance 10.01 stores 10 with flips 10 and 10, balance 15.55 with 2.5 steps of residual offset stores 16 with flips 18 and 13).

### Comparator mode

The controller holds cmp_cal high from RST_N low until the edge at which CAL_DONE rises, and low from then on, so every decision of the nulls and of both searches is taken in the comparator's calibration mode (doc/comparator.md) and every conversion decision in its conversion mode. The two modes have different offsets (up to 1.4 mV apart on the same seed), and the searches cancel the offset of the mode in which the nulls were taken. cmp_cal falls at edge 83, when the comparator is in reset and cmp_en stays low until cycle 4 of the first frame.

### Noise of the stored code

Each decision of a calibration trial carries the comparator's noise and the kT/C of the trial's own TOP resets, about 65 uV between TOP_P and TOP_N at 85 C, 59 uV at 27 C and 52 uV at -40 C. Against the search step of the TOP difference near the balance, that gives this noise a decision.

| Corner | C_C step | Comparator, conversion mode | Comparator, calibration mode | Decision with kT/C, conversion mode | Decision with kT/C, calibration mode |
|---|---|---|---|---|---|
| tt | 0.16 mV | 152 uV | 110 uV | 1.03 steps | 0.78 step |
| ss_cold | 0.23 mV | 122 uV | 92 uV | 0.58 step | 0.46 step |
| ff_hot | 0.11 mV | 187 uV | 131 uV | 1.79 steps | 1.33 steps |

The stored code rests on the last two or three decisions of each search, and it is an integer, which adds up to half a step. The budget was taken from the model itself. The 60 parameter files of the sign-off run of commit aa24d5c (20 seeds at each corner) were run in the model testbench with the comparator's noise scaled, each with five sets of noise draws, and the table gives the mean over the five sets of the largest error of the 20 seeds (row model_stored_code_error, at most one step).

| Comparator noise | tt | ss_cold | ff_hot | Runs over one step, of 300 |
|---|---|---|---|---|
| Conversion mode's, as before | 1.92 | 1.29 | 2.73 | 109 |
| 0.7 of it, about the calibration mode's | 1.35 | 1.10 | 2.27 | 74 |
| Half of it | 1.11 | 1.09 | 1.99 | 53 |
| None, kT/C kept | 0.92 | 0.95 | 1.68 | 29 |
| None, and no kT/C | 0.82 | 0.70 | 1.16 | 3 of 60 |

So the row cannot be met at ff_hot within this schedule by a quieter comparator. Even without any comparator noise the kT/C of the trials' resets moves the stored code more than a step on a quarter of the ff_hot runs, and without any noise at all the two floors of the searches and their bias (design review V1) leave 1.16 steps, because one fine code of search B's lift is about a whole C_C step at ff_hot, where it is half a step at tt. Meeting the row would take about 15 decisions near each flip at ff_hot (a standard deviation of about 0.2 step for the mean of the two searches) in place of the two or three that the 40 cycles a side leave after the nulls. The attempts are recorded in doc/model.md.

### Centring the transfer

The lower bits and the dummies hold 32 LSB on each side while sampling, which leaves the transfer one LSB low: 0 V converted to 510 at every corner. In the conversion cycles 4 to 13 side N's fine trim holds code 26, which raises TOP_N by about 2.8 mV, one LSB of the differential input at TOP, so that the 511/512 transition falls near 0 V. The fine trim is 0 while sampling, since its node X is reset with TOP.

## Co-simulation

benches/controller.sp holds the subcircuit `controller` for ngspice. Its ports are CLK, RST_N, COMP, Q73 to Q0, VDDD and VSS. The three inputs enter through an adc_bridge with its threshold at vddd/2 and a 10 ps delay. The outputs leave through a dac_bridge from 0 V to {vddd} with 100 ps edges. The bridges work against ground, so VDDD and VSS are not connected inside. The d_cosim instance uses the model name `ginkgo_ctl`, which each deck defines, for example:

    .model ginkgo_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ginkgo_cosim.vvp"]

The model's `delay` parameter (1 ns by default) acts as the clock-to-output delay. A line therefore reaches its 50 % point 1.06 ns after the CLK crossing. Build both .vvp files with `make rtl`. A deck that you run by hand needs the absolute path in place of $ROOT.

The lines leave the wrapper in three ports, in the order of q: q_status (18 bits), q_side_p (28 bits) and q_side_n (28 bits). The Icarus shim of ngspice holds a port in one 32-bit word, so one 74-bit port would hang the run. Each port maps to its nodes most significant bit first, which gives this node map.

| Nodes | Signal |
|---|---|
| Q73 to Q64 | dout[9:0] |
| Q63, Q62, Q61 | drdy, cal_done, cal_err |
| Q60, Q59, Q58, Q57, Q56 | sample, drv_on, rst_top, cmp_en, cmp_cal |
| Q55 to Q52 | h_p[3:0] |
| Q51, Q50 | cs_p[1:0] |
| Q49 to Q47, Q46 to Q44, Q43 | m_p[2:0], l_p[2:0], dmy_p |
| Q42 to Q38 | cc_p[4:0] |
| Q37 to Q33 | mid_cm_p, mid_lo_p, mid_hi_p, low_lo_p, low_hi_p |
| Q32 to Q28 | ft_p[4:0] |
| Q27 to Q24 | h_n[3:0] |
| Q23, Q22 | cs_n[1:0] |
| Q21 to Q19, Q18 to Q16, Q15 | m_n[2:0], l_n[2:0], dmy_n |
| Q14 to Q10 | cc_n[4:0] |
| Q9 to Q5 | mid_cm_n, mid_lo_n, mid_hi_n, low_lo_n, low_hi_n |
| Q4 to Q0 | ft_n[4:0] |

tests/cases/cosim_order.sp checks this map in ngspice. It decodes the three ports from the idle lines and from the lines 290 ns after the release, and prints `order_errors`, which must be 0. It was run by hand for this map (order_errors 0); no testbench of signoff or CI runs it.

ginkgo_cosim gives the controller a reset edge at 1 ps, because RST_N may start low with no edge. At CAL_DONE it prints `trim_p`, `fine_p`, `flip_a_p`, `flip_b_p`, `stored_p`, the same five for side N, and `cal_err`, one "name = number" line each. `trim_p` is the trim code found while side P is calibrated, which is applied on side N's lines. ginkgo_cosim also prints `ginkgo: code N at T` at every DRDY, with T the time in ns of the rising edge that updated DOUT. Every report starts on a new line, because the progress count of ngspice in batch mode ends in a bare carriage return. The printed times agree with the ngspice time of the CLK crossing within 0.03 ns (6335.796 ns printed against a crossing at 6335.764 ns plus the 10 ps bridge delay).

### Bridge trials

bridge_cosim instantiates ginkgo_cosim, so the calibration and its report are the same as in a conversion run. From CAL_DONE on, it drives the lines itself with drv_on high, SAMPLE and cmp_en low (so the comparator cannot kick TOP), C_S at 10 and both sides at their stored C_C codes. Edge 83 starts a set-up cycle with the resets high. Seven trials follow on side P and then seven on side N, each made of a pre cycle, with the resets high until its falling edge, and a test cycle. The trials and their resets are tabled in doc/testbenches.md. In the search trials O steps from trim 100000 and fine code 0 to S's trim and fine codes at the test edge, as in search A (the trials read S's TOP alone, so O's extra fine code of search B is left out), with its MID reset to VCM and LOW to VSS. In the conversion trials O holds its sampling pattern under the conversion's resets. Each trial prints `ginkgo: trial p a_lower pre T1 test T2` at the edge that ends its pre cycle, where T1 and T2 are the times in ns of the pre and test edges. After the last trial of side N, every line stays still.

## Verification

The logic testbench, benches/logic/logic_bench.sv, runs the controller around the real-number model (doc/model.md) in Icarus with the model's design values, and signoff runs it as the command testbench `logic` (row logic_bench). comp is made unknown after every rising edge, so a read at an edge with no decision behind it shows up as an unknown line. Monitors check the lines after every edge against the frame and trial tables above, and that C_C moves only while its MID is reset. The reference results come from the model itself: the TOP step of each search, of one trim code and of one fine code at all 32 C_C codes, and noiseless nulls and searches over them (search B over its window). A follower in the testbench rebuilds each side's codes from the decisions that comp shows at the edges, and the trial codes on the lines and the stored codes are checked against it.

| Case | Checks |
|---|---|
| RST_N released at several phases, asserted in a frame | Edges 3, 43 and 83, at most 40 cycles a side, idle lines, fine trims 0 outside the test cycles and at the centring code in conversion cycles 4 to 13, no unknown output |
| Balance 10.01, no residual | Flips 10 and 10, stored 10 |
| Balance 15.55 with +/-2.5 steps of residual offset | Flips 18 and 13 (or mirrored), stored 16 |
| Offsets of +/-20 mV with bridge errors of +/-1 and +/-2 LSB on each side, with and without comparator noise | Coarse trim within one code of the null, fine code within one code of what the coarse trim leaves (plus 3 sigma of noise in fine codes), both equal to the noiseless nulls (within one coarse code and 3 sigma of fine codes with noise), flips around the balance, stored code within one step (two with noise), no CAL_ERR |
| Bridge error beyond the C_C range, offset beyond the trim range | CAL_ERR, trims pinned at an end |
| Calibration noise at ff_hot's ratio to the C_C step on the extracted array (1.33 steps a decision, the calibration mode's 131 uV and 65 uV of kT/C against 0.11 mV), design bridges, 2 mV of offset, 50 seeds | The checks of the noisy cases with the flips and the stored code within three sigma of a decision, rounded up (4 steps), and no CAL_ERR. It prints how many seeds raised CAL_ERR and the largest stored-code error |
| DC inputs at 64-code boundaries, the six convert inputs, +1.37 V and near full scale | Codes equal to the model's transfer, floor(512 + 512 (VINP - VINN) / VREF) |

Without noise the mean of the two flips must lie in the one-step interval that ends half of search B's fine step, in C_C steps, above the balance (Rounding of the stored code), and the follower expects search B's trials with the other side's fine code one above the null. The two rounding cases need searches without a residual. The nulls stop short of their flip by up to one fine code, so side P's case sets its comparator threshold 1 uV beyond a null of the codes it finds (trim 31 and the fine code nearest one trim step); side N's +1 uV leaves its nulls under 0.02 C_C step. With an offset beyond the trims' range (+/-60 mV) the offset is left in the searches and moves both flips the same way, so the flips are held to the noiseless searches and not to the balance.

The reset test, benches/logic/reset_test.sv (command testbench `reset`, rows reset_test and reset_failures), releases RST_N at fifteen phases of CLK, including exactly on either edge, and asserts it again in the middle of each side's calibration and of conversion frames, with CLK high and low. It counts every output bit that is unknown at every edge and in the middle of every half cycle, and checks the idle lines, the release of the synchronizer, the calibration schedule and the DRDY pulses after each release. CAL_DONE rises 81 edges after the synchronizer lets go.

The controller goes through the stock OpenROAD flow on sky130hd by flow/run.sh (command testbench `flow`, rows flow_violations, slack_slow and slack_fast), described in doc/flow.md.

## Flip spread of the first calibration

The first calibration had a coarse null alone, and its two flips spread far beyond the bound that this note gave. On the nominal convert testbench side P flipped at 23 and 6 at tt, and both sides at about 27 and 3 at ff_hot. An instrumented copy of the bridge testbench, without mismatch, printed TOP_P - TOP_N before every decision of the null and both searches, 2 ns before each test edge, 5 ns after it, and 20 ns, 10 ns and 0.3 ns before the decision. Each run took one corner, and the fet model, the temperature, the supply and the passives were changed one at a time.

| Run | Null trial at trim 32, side P and N (mV) | Trim found P, N | Residual P, N (mV) | Flips of side P | Flips of side N |
|---|---|---|---|---|---|
| ff, 85 C, 1.89 V, low R and C (ff_hot) | +0.007 (0), +0.055 (1) | 31, 31 | +1.65, -1.39 | 27, 2 | 25, 3 |
| ff, 27 C, otherwise ff_hot | -0.004 (0), +0.058 (1) | 31, 31 | +1.64, -1.41 | 28, 4 | 25, 4 |
| tt, 85 C, otherwise ff_hot | -0.001 (0), +0.045 (1) | 31, 31 | +1.64, -1.40 | 25, 1 | 23, 3 |
| tt, 27 C, otherwise ff_hot | -0.014 (0), +0.047 (1) | 31, 31 | +1.63, -1.40 | 26, 3 | 23, 3 |
| tt corner (1.8 V, nominal R and C) | -0.030 (0), +0.013 (0) | 31, 32 | +1.65, +0.01 | 23, 6 | 14, 15 |

The bracket after each null figure is the comparator's decision. The cause is the null, not a moving offset:

- The first trial of the null applied trim 32, a step of zero, so its decision rested on the comparator's own systematic offset (about +0.02 to +0.06 mV here) against the residue that the reset openings leave on TOP (0 to +0.06 mV). Whichever way it went, a side whose keep level cleared bit 5 searched down to trim 31, one full code away.
- One trim code is 1.40 mV at TOP, while one C_C step of the searches is 0.08 to 0.12 mV near the balance (0.117 mV from 16 to 24, 0.08 mV near 27). One trim code is therefore 12 to 17 C_C steps, not 6.7 as this note said, and both flips moved by that much.
- On side P every nonzero trim step carries 0.23 to 0.25 mV more than its share of LSB steps (the fit of the five null trials gives 1.40 mV a code plus 0.24 mV), which adds two steps. Side N shows under 0.03 mV.
- At a fixed supply and fixed passives the spread moves little with temperature or device speed: side P spreads 23 codes at tt and 27 C and 25 at ff and 85 C, side N 20 and 22. It grew from tt to ff_hot in the convert testbench mainly because side N's first null decision changed: at 1.8 V its residue (+0.013 mV) fell below the comparator's threshold and the null kept trim 32, while at 1.89 V (+0.045 to +0.058 mV) it did not.
- Leakage and settling play no part. TOP moved by under 0.01 mV over the last 20 ns before a decision in every trial, and it had settled 20 ns before the decision. The reset openings of search B leave a further -0.05 to -0.07 mV (side P) and +0.06 mV (side N) against the null, about half a C_C step, which the mean of the two searches halves.

The fine null below the coarse null is the mend (see Calibration). The rows calibration_flip_spread (at most 3 codes) and calibration_range_margin (at least 8 codes) of the bridge testbench, at every corner with 5 seeds, show any return of the spread.

### Attempts at a finer trim

| Attempt | Figures | Result |
|---|---|---|
| The other side's C_C as the fine step, switched while its MID floats at VCM (bridge testbench at ff_hot, no mismatch, one trial for each code step) | Turning units on moved TOP by 0.37 mV for the first unit and about 0.25 mV a unit beyond it; turning units off moved it by 0.21, 0.39, 0.57, 0.84 and 1.56 mV for bits 0 to 4, about 0.09 mV a unit plus about 0.12 mV for every bit that toggles | Rejected: as a binary code it is not monotonic (bits 0 to 3 add to 2.0 mV against 1.56 mV for bit 4), and the step of a unit is two C_C steps when turned on |
| A 5-bit fine trim bank on each TOP through one unit (cells/finetrim.sp), stepped from 0 in the test cycles | About 0.09 mV a code on the transistors at ff_hot (0.107 mV by hand), 31 codes over 2.5 mV; side N's fine null landed at 15 with 0.01 mV left, and the flips at 12 and 13 | Kept |

### The stored code against the transistors' balance, and the flip spread

The bridge testbench measures the weight error of S's own TOP at the stored code, in search A's, search B's and the conversion's condition. In the sign-off run of the fine null alone (`.ci/run` of commit 4980a17), every one of the 30 sides of its 15 runs read a positive mean of its search A and search B errors, +0.006 to +0.229 LSB, so the stored code lay below the balance that these trials show, and bridge_error read 0.288 LSB at ss_cold on seed 1 against 0.25 LSB. Two causes were found in the TOP waveforms of those runs, printed 2 ns before each test edge and 0.3 ns before each decision:

- Both flips often fell on one code, so the stored code truncated the balance (Rounding of the stored code). On ss_cold seed 1, side N, search A crossed at about 16.7 and search B at about 17.0, and both returned 16.
- The other side's TOP moves when the side under test swings its lower part. With O's trim and fine codes fixed, O's TOP step at the test edge differs between search A and search B by the opposite of what O's own codes give: 0.19 mV at ff_hot, 0.16 mV at tt and 0.14 mV at ss_cold on side N's TOP while side P is calibrated, and 0.35 mV at ff_hot on side P's TOP while side N is. About half of that, with opposite signs in the two searches, moves both flips down. The comparator sees the same coupling in a conversion, where the two sides swing in opposite directions, so the calibration includes it, while the bridge testbench's single-ended trials leave it out. Part of the positive weight errors is therefore this coupling and not an error of the conversion; the bridge testbench does not yet read the differential step.

| Attempt | Flip spread (row calibration_flip_spread, at most 3) | bridge_error (at most 0.25 LSB) | Result |
|---|---|---|---|
| 1. Fine null and windowed search B (`.ci/run` of commit 4980a17) | 1 to 3 codes over 15 runs | 0.288 LSB at ss_cold, seed 1 | The stored code truncated the balance |
| 2. As 1, with search B's fine code one above the null (`.ci/run` of commit deb4ee3) | 1 to 4 codes, 4 on ff_hot seed 1 (side N flips 14 and 18) | 0.176 LSB at tt, 0.168 LSB at ss_cold, 0.159 LSB at ff_hot | Kept; the spread row is listed |
| 3. As 2, with the extra fine code moved from search B to search A (bridge testbench at ff_hot, 5 seeds) | 0 to 1 codes | 0.147 LSB at ff_hot | Not kept: the range margin fell to 9, and 5 checks of the logic testbench failed (its ±2.5-step rounding cases and a CAL_ERR case), because the flips no longer straddle the balance by the half step that the rounding expects |
| 4. As 2, with a VSS strip drawn between the two sides' LOW columns (doc/dac.md, Coupling between the two sides spread the flips at ff_hot), `signoff sim signoff/ginkgo.toml bridge --corner tt --samples 5`, and ss_cold and ff_hot | 1 to 2 at tt, 1 at ss_cold, 2 to 3 at ff_hot | 0.076 to 0.153 LSB at tt, 0.118 to 0.130 LSB at ss_cold, 0.082 to 0.113 LSB at ff_hot | Kept; the row is met at every corner |

At ff_hot a C_C step moves the TOP difference by only 0.11 mV near code 16 (0.23 mV at ss_cold), so whatever moves the comparator's input between the two searches spreads the flips most there. The instrumented bridge testbench at ff_hot found what did: the side under test reached the other side's TOP through the drawn wiring, by +0.17 mV in search A and -0.18 mV in search B against the null, about 1.5 steps each way, mostly through 5.3 fF between the two LOW columns (doc/dac.md, Coupling between the two sides spread the flips at ff_hot). It grew towards ff_hot because the step in mV shrinks there while the coupling does not. The VSS strip of attempt 4 takes that coupling away. Its other runs in the same three commands: the range margin was 8 to 10 codes at tt, 8 to 12 at ss_cold and 10 to 12 at ff_hot (the least distance is a fine code of 8), and the lowest C_C plate -0.094 V at tt, -0.086 V at ss_cold and -0.092 V at ff_hot.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| ngspice hung about 1.3 us into the first run (1.5 us simulated in 10 minutes) | The Icarus shim keeps a port in one 32-bit word and shifts a mask by the port width. With the 63-bit q port, a change in an upper bit was never cleared, and the shim looped forever | The wrappers split q into three ports of 17, 23 and 23 bits in the same order. The nodes seen from ngspice are unchanged |
| Every line was unknown (0.9 V) until the first clock edge | The shim sets the inputs to 0 before the Verilog processes wait on them, so RST_N starts low with no edge, and the asynchronous reset acts only on an edge | The wrappers pulse the controller's reset at 1 ps. rst_top now reads 1.8 V at 5 ns |
| Reports were glued to the ngspice progress text | The progress count ends in a bare carriage return | Every report starts with a newline |
| Inner nodes of controller.sp (q62, clk) would have merged with the ports Q62 and CLK | SPICE names are not case sensitive | The inner nodes are called line73 to line0, clk_line, rst_n_line and comp_line |
| Icarus printed "constant selects in always_* processes are not fully supported" | Part-selects inside always_comb | The selects are moved into functions and arithmetic |
| Testbench: the direction loop reused its first offset and balance | Variables declared with an initializer in a static initial block are set once | They are declared at the top and assigned in the loop |
| Testbench: 3 frame errors at the start of a run | The monitor checked 0.5 ns after an edge at which the next run had already asserted RST_N | The monitor tests its enable after the delay |
| Testbench: the cases with +/-60 mV of offset failed the checks of the flips and the stored code around the balance | With an offset beyond the trims' range the nulls end at their range ends and the offset stays in the searches, where it moves both flips the same way, so the premise of those checks did not hold | The balance checks apply only when the noiseless nulls lie inside both trims' ranges; otherwise the flips are held to the noiseless searches and CAL_ERR to the end codes |
| Testbench: the rounding cases (balance 10.01, and 15.55 with 2.5 steps of residual) gave flips a code away from those of design review R4 | The fine null leaves up to one fine code of offset, which these cases assume to be zero | Side P's case sets its comparator threshold 1 uV beyond a null of the codes it finds, so the searches carry no residual |
| Testbench: noisy cases failed the check of the fine code against the noiseless null | Three sigma of comparator noise is several fine codes | The bound is that many fine codes, rounded up |
| Testbench: the balance of -4 failed a check that its code be 0 | The trim residual lifts one flip code above 0. Only CAL_ERR is required | The check asks for CAL_ERR and one flip code at 0 |
| The sign-off run of the fine null gave bridge_error 0.288 LSB at ss_cold on one seed against 0.25 LSB, and every one of the 30 sides of the 15 bridge runs read a positive mean of its search A and search B weight errors (+0.006 to +0.229 LSB) | Both flips of a side fell on one code, so the stored code truncated the balance (see Rounding of the stored code); the coupling of the side under test into the other side's TOP moves both flips down by a further 0.3 to 1.5 steps against the single-ended trials (see The stored code against the transistors' balance) | Search B runs with the other side's fine code one above the null |
| The flow stopped in Yosys with "Static cast with zero or negative size" at the update of search B's window offset, while Icarus compiled the same line | Yosys does not take the size cast 4'(mask) of a variable inside always_comb | The four-bit mask comes from a function, as the five-bit mask of the other searches does |
| Calibration at ±2 LSB of bridge error raised CAL_ERR | The coarse null left up to one trim code, 12 to 17 C_C steps, so one flip reached an end of the C_C range (see Flip spread of the first calibration) | A fine null on a fine trim bank below the coarse null, and CAL_ERR from both flips at one end rather than from a single flip at an end |
