# Controller

The controller (rtl/ginkgo_ctrl.sv) is a synchronous SystemVerilog block on the 14 MHz clock. It contains a two-flop reset synchronizer, a sequencer that runs the start-up calibration and then the conversion frames, the SAR register, the trim and C_C code registers, and the output register. All state changes on the rising edge except two flops on the falling edge (SAMPLE and the reset cut, described below). Yosys reads it with `read_verilog -sv` and `synth -top ginkgo_ctrl` gives 118 flip-flops and no latch.

Every output is a flip-flop output, except the eleven reset lines. Each reset line is the AND of a rising-edge level flop and the inverted falling-edge cut flop. The two inputs of that gate never switch on the same edge, so the reset lines are free of glitches.

## Start-up

Edges are counted as the rising CLK edges after RST_N rises. RST_N asserts every flop at once, and the synchronizer releases the state two edges later.

| Event | Edge |
|---|---|
| Synchronizer releases the state | 2 |
| Calibration of side P starts (first set-up cycle) | 3 |
| Side P's code is stored, calibration of side N starts | 37 |
| Side N's code is stored, CAL_DONE rises, cycle 0 of the first frame | 71 |
| First DRDY | 85 |

A release that falls inside the synchronizer's setup window can move all of these one edge later. While RST_N is low, and until edge 3, the lines sit at a safe idle level. The idle level has the TOP reset high, MID reset to VCM and LOW reset to VSS on both sides, SAMPLE low, the drivers on, and every code 0 except C_C, which is 16 on both sides.

## Conversion frame

A frame is 14 cycles. Cycle k starts at the rising edge of cycle k.

| Cycle | Lines |
|---|---|
| 0 | The edge takes bit 0, updates DOUT and sets DRDY for one cycle. drv_on and cmp_en fall. rst_top, mid_cm_p, mid_cm_n, low_hi_p and low_lo_n rise. M, L and the dummy take the sampling pattern (side P 011, 111, 1; side N 100, 000, 0). SAMPLE rises at the falling edge |
| 1, 2 | No change |
| 3 | The edge drops the five resets (the sampling instant). SAMPLE falls at the falling edge |
| 4 | drv_on and cmp_en rise. Side P takes 1000000000 and side N its complement. C_S is 10 on both sides, the dummies stay (P 1, N 0). No decision is taken |
| 5 to 13 | The edge of cycle k sets bit 14 - k to NOT comp and sets the next bit to 1 |

Side N always holds the complement of side P on H, M and L. H holds its last code through cycles 0 to 3, while its drivers are off. C_C holds the stored codes, and mid_lo, mid_hi, low_lo_p and low_hi_n stay low. The first frame after calibration starts at edge 71 and has no DRDY.

## Calibration

Each side takes 34 cycles. Cycles 0 and 1 are set-up cycles with the resets held high. Cycles 2 to 33 hold 16 two-cycle trials. In the pre cycle (even cycle) the pre pattern is applied with the resets high, and the resets fall at its falling edge. In the test cycle (odd cycle) the test pattern is applied, and cmp_en is high so that the comparator decides in the low half. The next rising edge takes the decision and starts the next trial. SAMPLE stays low and drv_on high. H bits 9 to 7 are 0 and C_S is 10 on both sides throughout.

In the tables, S is the side under test and O the other side. Lower part means M, L and the dummy of S. Trim means O's M and L (bits 5 to 0), with O's dummy at 0.

| Step | Trials | Pre pattern | Test pattern | Resets of S | Resets of O |
|---|---|---|---|---|---|
| Set-up | 2 cycles | S all 0, trim 100000 | none | MID to VCM, LOW to VSS | MID to VCM, LOW to VSS |
| Offset null | 6 | S all 0, trim 100000 | trim = trial code | MID to VCM, LOW to VSS | MID to VCM, LOW to VSS |
| Search A | 5 | lower part 0, bit 6 = 1, trim 100000 | lower part all 1, bit 6 = 0, trim = found code | MID and LOW to VSS | MID to VCM, LOW to VSS |
| Search B | 5 | lower part all 1, bit 6 = 0, trim 100000 | lower part 0, bit 6 = 1, trim = found code | MID and LOW to VREF | MID to VCM, LOW to VSS |

S's C_C code is 16 in the set-up and the offset null. In a search it takes the trial code at the pre edge and keeps it through the test cycle. While side P is calibrated, side N's C_C stays at 16. While side N is calibrated, side P holds its stored code. The offset null searches 6 bits from 100000, and each search 5 bits from 10000.

### Direction of the six search cases

The controller keeps the trial bit when comp equals the level in this table. Otherwise it clears the bit.

| Step | S = P | S = N |
|---|---|---|
| Offset null (bit of the trim code) | 1 | 0 |
| Search A (bit of S's C_C code) | 1 | 0 |
| Search B (bit of S's C_C code) | 0 | 1 |

A larger C_C code lowers the weight of the lower part. Each search therefore returns the last code before the decision flips, which is floor(balance + r) in one search and floor(balance - r) in the other, with r the offset left after the trim, in C_C steps. The stored code is (c_A + c_B + 1) >> 1. CAL_ERR rises with CAL_DONE if any trim code ended at 0 or 63 or any flip code at 0 or 31.

### Offset left by the trim

One trim code is one LSB of the converter, which is 6.7 C_C steps. The trim search stops one code short of the flip, so r lies between 0 and 6.7 steps on side P and between -6.7 and 0 steps on side N. The two flip codes therefore spread up to 6.7 steps either side of the balance, and a balance closer than that to either end of the C_C range drives one flip code to 0 or 31. Note also that floor(b + r) + floor(b - r) can fall one short of floor(2b). When r is not a whole number of steps, the stored code can then sit up to one step (0.15 LSB) from the balance. For example, a balance of 15.55 with r = 4.17 steps stores 15.

## Co-simulation

benches/controller.sp holds the subcircuit `controller` for ngspice. Its ports are CLK, RST_N, COMP, Q62 to Q0, VDDD and VSS. The three inputs enter through an adc_bridge with its threshold at vddd/2 and a 10 ps delay. The outputs leave through a dac_bridge from 0 V to {vddd} with 100 ps edges. The bridges work against ground, so VDDD and VSS are not connected inside. The d_cosim instance uses the model name `ginkgo_ctl`, which each deck defines, for example:

    .model ginkgo_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ginkgo_cosim.vvp"]

The model's `delay` parameter (1 ns by default) acts as the clock-to-output delay. A line therefore reaches its 50 % point 1.06 ns after the CLK crossing. Build both .vvp files with `make rtl`. A deck that you run by hand needs the absolute path in place of $ROOT.

The lines leave the wrapper in three ports, in the order of q: q_status (17 bits), q_side_p (23 bits) and q_side_n (23 bits). The Icarus shim of ngspice holds a port in one 32-bit word, so one 63-bit port would hang the run. Each port maps to its nodes most significant bit first, which gives this node map.

| Nodes | Signal |
|---|---|
| Q62 to Q53 | dout[9:0] |
| Q52, Q51, Q50 | drdy, cal_done, cal_err |
| Q49, Q48, Q47, Q46 | sample, drv_on, rst_top, cmp_en |
| Q45 to Q42 | h_p[3:0] |
| Q41, Q40 | cs_p[1:0] |
| Q39 to Q37, Q36 to Q34, Q33 | m_p[2:0], l_p[2:0], dmy_p |
| Q32 to Q28 | cc_p[4:0] |
| Q27 to Q23 | mid_cm_p, mid_lo_p, mid_hi_p, low_lo_p, low_hi_p |
| Q22 to Q19 | h_n[3:0] |
| Q18, Q17 | cs_n[1:0] |
| Q16 to Q14, Q13 to Q11, Q10 | m_n[2:0], l_n[2:0], dmy_n |
| Q9 to Q5 | cc_n[4:0] |
| Q4 to Q0 | mid_cm_n, mid_lo_n, mid_hi_n, low_lo_n, low_hi_n |

tests/cases/cosim_order.sp checks this map in ngspice. It decodes the three ports from the idle lines and from the first set-up cycle, and prints `order_errors`, which must be 0.

ginkgo_cosim gives the controller a reset edge at 1 ps, because RST_N may start low with no edge. At CAL_DONE it prints `trim_p`, `flip_a_p`, `flip_b_p`, `stored_p`, the same four for side N, and `cal_err`, one "name = number" line each. `trim_p` is the trim code found while side P is calibrated, which is applied on side N's lines. ginkgo_cosim also prints `ginkgo: code N at T` at every DRDY, with T the time in ns of the rising edge that updated DOUT. Every report starts on a new line, because the progress count of ngspice in batch mode ends in a bare carriage return. The printed times agree with the ngspice time of the CLK crossing within 0.03 ns (6335.796 ns printed against a crossing at 6335.764 ns plus the 10 ps bridge delay).

### Bridge trials

bridge_cosim instantiates ginkgo_cosim, so the calibration and its report are the same as in a conversion run. From CAL_DONE on, it drives the lines itself with drv_on high, SAMPLE and cmp_en low (so the comparator cannot kick TOP), C_S at 10 and both sides at their stored C_C codes. Edge 71 starts a set-up cycle with the resets high. Seven trials follow on side P and then seven on side N, each made of a pre cycle, with the resets high until its falling edge, and a test cycle. The trials and their resets are tabled in doc/testbenches.md. In the search trials O steps from trim 100000 to S's trim code at the test edge, as in calibration, with its MID reset to VCM and LOW to VSS. In the conversion trials O holds its sampling pattern under the conversion's resets. Each trial prints `ginkgo: trial p a_lower pre T1 test T2` at the edge that ends its pre cycle, where T1 and T2 are the times in ns of the pre and test edges. After the last trial of side N, every line stays still.

## Verification

The logic testbench, benches/logic/logic_bench.sv, runs the controller around the real-number model (doc/model.md) in Icarus with the model's design values, and signoff runs it as the command testbench `logic` (row logic_bench). comp is made unknown after every rising edge, so a read at an edge with no decision behind it shows up as an unknown line. Monitors check the lines after every edge against the frame and trial tables above, and that C_C moves only while its MID is reset. The reference results come from the model itself: the TOP step of each search and of one trim code at all 32 C_C codes, and a noiseless search over them.

| Case | Checks |
|---|---|
| RST_N released at several phases, asserted in a frame | Edges 3, 37 and 71, at most 40 cycles a side, idle lines, no unknown output |
| Balance 10.01, no offset | Flips 10 and 10, stored 10 |
| Balance 15.55 with +/-2.5 steps of residual offset | Flips 18 and 13 (or mirrored), stored 16 |
| Offsets of +/-20 mV with bridge errors of +/-1 LSB on each side, with and without comparator noise | Trim within one code of the null, flips around the balance, stored code within one step (two with noise), no CAL_ERR |
| Offsets of +/-20 mV with bridge errors of +/-2 LSB | The same (unmet, see below) |
| Bridge error beyond the C_C range, offset beyond the trim range | CAL_ERR |
| DC inputs at 64-code boundaries, the six convert inputs, +1.37 V and near full scale | Codes equal to the model's transfer, floor(511 + 512 (VINP - VINN) / VREF) |

The reset test, benches/logic/reset_test.sv (command testbench `reset`, rows reset_test and reset_failures), releases RST_N at fifteen phases of CLK, including exactly on either edge, and asserts it again in the middle of each side's calibration and of conversion frames, with CLK high and low. It counts every output bit that is unknown at every edge and in the middle of every half cycle, and checks the idle lines, the release of the synchronizer, the calibration schedule and the DRDY pulses after each release. CAL_DONE rises 69 edges after the synchronizer lets go.

The controller goes through the stock OpenROAD flow on sky130hd by flow/run.sh (command testbench `flow`, rows flow_violations, slack_slow and slack_fast), described in doc/flow.md.

## Unmet case

Bridge errors of +/-2 LSB with offsets of +/-20 mV do not calibrate cleanly. With the model's design values the C_C range covers +2.4 to -2.1 LSB around code 16, so a bridge error of 2 LSB puts the balance at 30.0 or 2.1. The trim leaves an offset of up to one trim code, 6.9 C_C steps, which moves the two flips apart, and one flip reaches 0 or 31, so CAL_ERR rises. In the logic testbench 15 checks of five such cases fail, and they are listed in signoff/pending. On the drawn array the range is narrower, about +1.7 to -1.9 LSB at tt in the model testbench. The controller cannot trim more finely, because the finest element that it can step is one LSB of the lower part. A trim element of a fraction of an LSB or a wider C_C range would fix it. The bridges of the drawn array store codes 13 to 17 at every corner, well inside the range.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| ngspice hung about 1.3 us into the first run (1.5 us simulated in 10 minutes) | The Icarus shim keeps a port in one 32-bit word and shifts a mask by the port width. With the 63-bit q port, a change in an upper bit was never cleared, and the shim looped forever | The wrappers split q into three ports of 17, 23 and 23 bits in the same order. The nodes seen from ngspice are unchanged |
| Every line was unknown (0.9 V) until the first clock edge | The shim sets the inputs to 0 before the Verilog processes wait on them, so RST_N starts low with no edge, and the asynchronous reset acts only on an edge | The wrappers pulse the controller's reset at 1 ps. rst_top now reads 1.8 V at 5 ns |
| Reports were glued to the ngspice progress text | The progress count ends in a bare carriage return | Every report starts with a newline |
| Inner nodes of controller.sp (q62, clk) would have merged with the ports Q62 and CLK | SPICE names are not case sensitive | The inner nodes are called line62 to line0, clk_line, rst_n_line and comp_line |
| Icarus printed "constant selects in always_* processes are not fully supported" | Part-selects inside always_comb | The selects are moved into functions and arithmetic |
| Testbench: the direction loop reused its first offset and balance | Variables declared with an initializer in a static initial block are set once | They are declared at the top and assigned in the loop |
| Testbench: 3 frame errors at the start of a run | The monitor checked 0.5 ns after an edge at which the next run had already asserted RST_N | The monitor tests its enable after the delay |
| Testbench: the balance of -4 failed a check that its code be 0 | The trim residual lifts one flip code above 0. Only CAL_ERR is required | The check asks for CAL_ERR and one flip code at 0 |
| Calibration at ±2 LSB of bridge error raises CAL_ERR | Trim residual of up to 6.9 C_C steps with a C_C range of about ±2 LSB (see Unmet case) | Open |
