# Testbenches

The transistor testbenches are plain ngspice decks that signoff runs at each corner of signoff/ginkgo.toml. The convert and bridge testbenches instantiate the macro of benches/ginkgo_bridge.sp, which joins the analog top to the controller in co-simulation (doc/controller.md). The controller prints one line for each conversion (`ginkgo: code N at T`) and one for each weight trial. The convert and sweep decks write their differential input to inputs.txt, and scripts/measure.py finds the input schedule in that waveform, so the schedule is stated once, in the deck's sources. scripts/measure.py reads these files after the run and prints the figures, and tests/test_measure.py holds its known-answer tests.

## Convert

The supplies ramp from zero in 200 ns, the clock starts at 300 ns and RST_N is released a quarter cycle into cycle 3. Calibration ends at the 83rd rising edge after the release, where the first frame starts. Each of the six inputs is applied half a frame before its frame and held for one frame. measure.py takes every stretch over which the input holds within 1 mV for at least 100 ns as one input. A conversion counts for an input only if its whole tracking window (cycles 0 to 3) lies inside that stretch. The fit error is the largest distance of the six codes from their least-squares line. Power is the mean of VDDA and VREF power over the six frames, taken at the sources.

## Bridge

The bridge testbench starts from the operating point, runs the real calibration, and then benches/cosim/bridge_cosim.sv takes over the controller lines for seven trials a side at the stored code, side P first. Each trial is a pre cycle, with the resets on until its falling edge, and a test cycle. TOP of each side is written to tops.txt, and the step is read 2 ns before and 30 ns after each test edge.

| Trial | Resets of the side under test | Pre pattern | Test pattern |
|---|---|---|---|
| a_lower | MID and LOW to VSS (search A) | lower part 0, bit 6 = 1 | lower part all 1, bit 6 = 0 |
| a_bit6 | MID and LOW to VSS | lower part 0, bit 6 = 1 | lower part 0, bit 6 = 0 |
| b_lower | MID and LOW to VREF (search B) | lower part all 1, bit 6 = 0 | lower part 0, bit 6 = 1 |
| b_bit6 | MID and LOW to VREF | lower part all 1, bit 6 = 0 | lower part all 1, bit 6 = 1 |
| c_up | MID to VCM, LOW to VREF (P) or VSS (N), as while sampling | the 32 LSB held while sampling | bits 5 to 0 all 1 |
| c_down | as c_up | the 32 LSB held while sampling | bits 5 to 0 all 0 |
| c_bit6 | as c_up | the 32 LSB held while sampling | the same, bit 6 = 1 |

The lower part is M, L and the dummy. In the conversion trials the dummy stays where it is held (1 on side P, 0 on side N), as it does in a conversion. The other side steps its trim code as in calibration during the search trials and holds its sampling pattern during the conversion trials.

Beside the weight errors the testbench prints the trim, fine, flip and stored codes of each side that the controller reports at CAL_DONE. range_margin_codes is the least distance from a flip or fine code to 0 or 31 and from a trim code to 0 or 63 (row calibration_range_margin), and flip_spread_codes the larger difference between the two flips of a side (row calibration_flip_spread).

The weight error of each condition is printed per side, and a heavier lower part reads positive. In the search conditions it is -64 times the step of the lower trial over the step of the bit-6 trial. In the conversion's condition the two swings of bits 5 to 0 add to their whole weight, so the error is 64 (c_up - c_down) / c_bit6 - 63. weight_error_lsb is the largest magnitude of the six. The node and plate ranges are taken from the release of RST_N to CAL_DONE.

## Sweep

benches/sweep.sp runs like the convert testbench with a staircase of 17 differential inputs from -1.6 V to +1.6 V in steps of 0.2 V, one frame each, and prints the lowest and highest MID and LOW of either side over the frames. It is too long for CI. Run it with `make sweep`, which simulates it at tt and at ff_hot through benches/long.toml.

## Model

The model testbench (scripts/model_bench.py, command testbench `model`) simulates its blocks at the corner and seed of the run, writes their values into a parameter file, and runs the model through the controller in Verilator, built once by `make model-build`: a calibration with noise, a search of every transition to 1/128 LSB without noise (benches/model/transitions.sv), a near-Nyquist sine with noise, and the same search with C_C held at 16. The search with C_C held at the codes nearest the noiseless balance runs only in `make model-balance`, outside CI. The comparator's noise of each mode comes from benches/blocks/comparator_noise.sp on the nominal comparator at the run's corner, and its offset from the offset testbench at the run's seed. doc/model.md describes the model, the blocks it takes its values from, and the figures, offset_error_lsb among them, whose known-answer tests are in tests/test_offset.py. The DNL and SNDR are computed by scripts/linearity.py. The known-answer tests of the search and of the DNL from its transitions are in tests/test_bisect.py, and those of the SNDR in tests/test_linearity.py.

## Agreement

The agreement testbench (scripts/agreement_bench.py, command testbench `agreement`) converts five DC inputs of benches/agreement.sp on the transistors with the extracted array, calibration included, and the same inputs on the model with that corner's values and no noise. It finds the input levels in the waveform of the transistor run, as measure.py does for the convert testbench, and prints the codes of both and code_error_lsb, the largest difference. It also prints the trim, fine, flip and stored codes of both calibrations and spread_error_codes, the larger difference between the two flip spreads of a side (row model_flip_spread_agreement).

## Logic and reset

benches/logic/logic.sh compiles the controller with the model and benches/logic/logic_bench.sv and runs it in Icarus. It prints checks, failures, and unlisted_failures, the failures that signoff/pending does not list as misses plus the listed misses that no longer fail (scripts/listed_misses.py). benches/logic/reset.sh runs benches/logic/reset_test.sv and prints unknown_outputs and reset_failures. Both are command testbenches with no corners, and doc/controller.md lists what they check.

## Flow

flow/run.sh runs the stock OpenROAD flow on the controller and times the routed result at the slow and fast corners (doc/flow.md). It is the command testbench `flow` and prints route_violations, slack_slow_ns, slack_fast_ns and area_um2. tests/test_flow_figures.py tests the script that reads the flow's reports.

## Failures of the testbenches

| What failed | Cause | Fix |
|---|---|---|
| The first whole-converter run printed nothing after 25 minutes | The controller's 63-bit output port hung the Icarus shim of ngspice (doc/controller.md) | Three output ports of at most 23 bits |
| Calibration node floor read -0.103 V at tt | The window ran 70 ns past CAL_DONE into the first frame, where LOW_P is reset to VREF from a calibration level | The window ends at CAL_DONE, measured in the run |
| The input schedule could not be printed from .param values | A .control block cannot read .param values | The deck carries the frame start on a voltage source and computes the schedule from it |
| The trial report named the pre edge of each trial as its test edge, so every step was read one cycle late | The wrapper compared the step counter before its update | The report is made at the edge that ends the pre cycle |
| The first comparator fault (input pair 1.2 um wide) was not counted as caught | At ss_cold one seed's offset fell outside the +/-32 mV staircase of the offset testbench, so that run gave no value, and a run with no value is no catch | The fault draws the pair 1.5 um wide. Its offsets stay within +/-20 mV and its sigma is 8.7 mV at ss_cold |

