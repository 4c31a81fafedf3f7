# ginkgo-bridge datasheet

ginkgo-bridge is a 10-bit, 1 MS/s fully differential successive-approximation ADC hard macro in SKY130, built on 1.8 V devices. It converts a 3.2 Vpp differential input against a 1.6 V reference. Each side samples its input on the upper section of a split-capacitor MIM DAC through a bootstrapped switch, a StrongARM comparator compares the two top plates, and a synchronous controller runs one conversion in 14 cycles of a 14 MHz clock. After reset the controller calibrates the upper bridge of each side with a 5-bit compensation array, so the DNL at the 64-code boundaries does not depend on the bridge's drawn value.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VINP, VINN | analog in | 0 to 1.6 V, common mode VCM | Differential input, full scale +/-VREF |
| VREF | analog in | 1.6 V | Reference and supply of the bottom-plate drivers |
| VCM | analog in | 0.8 V | Top-plate reset level and input common mode |
| VDDA | supply | 1.71 to 1.89 V | Comparator, bootstrap, reset switches |
| VDDD | supply | 1.71 to 1.89 V | Controller and the kit buffers of the controller lines |
| VSS | ground | | One ground for both domains |
| CLK | in | 14 MHz | 14 cycles a conversion |
| RST_N | in | | Reset, asserted asynchronously and released through a two-flop synchronizer. Calibration starts on release |
| DOUT[9:0] | out | | Offset binary code, 0 at -VREF |
| DRDY | out | | High for one cycle when DOUT is new |
| CAL_DONE | out | | High once both bridges are calibrated |
| CAL_ERR | out | | High if a trim or fine code of the offset null ended at an end of its range, or both flips of a side lie at the same end of the C_C range |

## Operating conditions

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| VDDA, VDDD | 1.71 V | 1.8 V | 1.89 V |
| VREF | | 1.6 V | |
| VCM | | 0.8 V | |
| Temperature | -40 C | 27 C | 85 C |
| CLK | | 14 MHz | |
| Source impedance of each input | | 100 ohm (testbenches) | |

The corners of every figure below are tt (typical devices, 1.8 V, 27 C), ss_cold (slow devices, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (fast devices, 1.89 V, 85 C, resistors and capacitors low).

## Timing

| Quantity | Value |
|---|---|
| Conversion rate | 1 MS/s, one conversion each 14 cycles (1.0 us) |
| Sampling instant | The fall of the TOP reset at the rising edge of cycle 3 of a frame |
| Latency | DOUT and DRDY change at the rising edge of cycle 0 of the next frame, 11 cycles (786 ns) after the sampling instant |
| Calibration | 40 cycles a side, 80 in all (5.7 us). CAL_DONE rises at the 83rd rising CLK edge after RST_N rises, and the first DRDY comes at edge 97. The comparator's calibration mode adds no cycle |
| Calibration energy | The comparator's calibration mode takes 2.16 pJ a decision against 0.77 pJ in conversion at tt (2.18 and 0.73 pJ at ss_cold, 2.19 and 0.87 pJ at ff_hot, comparator_delay testbench), so the 40 decisions of a calibration cost about 56 pJ more than they would in the conversion mode |
| Reset | RST_N low sets every line at once to its idle level. A release inside the synchronizer's setup window can move the schedule one edge later |

## Performance

Every row of the specification is listed with the worst figure over its corners and seeds, where that figure came from, and its status. The transistor rows simulate the drawn and extracted DAC array with every other block as its schematic. The model rows run the real-number model (doc/model.md) with the values that its testbench takes from these blocks at the same corner and seed. Every figure comes from `signoff run signoff/ginkgo.toml` and `signoff run signoff/cdac.toml` in the `.ci/run` of commit 013fead on a clean clone, unless the row names another run.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| dc_fit_typical | at most 1 LSB | 0.211 LSB | tt | transistors, extracted array | met |
| dc_fit | at most 1.5 LSB | 0.444 LSB | ss_cold | transistors, extracted array | met |
| bridge_error | at most 0.25 LSB | 0.154 LSB | ss_cold, seed 5 (worst of 15 runs, 5 seeds a corner) | transistors, extracted array | met |
| offset_sigma | at most 6 mV | 2.572 mV | tt (sigma of 30 seeds) | comparator schematic, conversion mode | met |
| power | at most 100 uW | 30.22 uW | tt | transistors, extracted array | met |
| model_dnl | at most 0.5 LSB | 0.2966 LSB | ff_hot, seed 17 (worst of 60 runs, 20 seeds a corner) | model | met |
| model_dnl_uncal | printed, stretch | 0.3121 LSB | ss_cold, seed 9 (worst of 60 runs) | model | printed |
| model_sndr | at least 56 dB | 60.86 dB | ff_hot, seed 17 (worst of 60 runs) | model | met |
| model_dnl_stretch | at most 0.3 LSB, stretch | 0.2966 LSB | ff_hot, seed 17 (worst of 60 runs) | model | met |
| model_sndr_stretch | at least 59 dB, stretch | 60.86 dB | ff_hot, seed 17 (worst of 60 runs) | model | met |
| model_agreement | at most 1 LSB | 0 LSB | every corner | model and transistors, extracted array | met |
| logic_bench | at most 0 | 0 | no corner | RTL and model | met |
| reset_test | at most 0 | 0 | no corner | RTL | met |
| flow_violations | at most 0 | 0 | no corner | routed controller | met |
| slack_slow | at least 0 ns | 0.387 ns | no corner | routed controller | met |
| slack_fast | at least 0 ns | 0.105 ns | no corner | routed controller | met |
| cc_step | at most 0.25 LSB | 0.2063 LSB | ss_cold | extracted array | met |
| h_group_weight_error (project row) | at most 0.1 LSB | 0.034 LSB | ff_hot | extracted array | met |
| convert_node_floor (project row) | at least -0.1 V | -0.0581 V | ff_hot | transistors, extracted array | met |
| convert_node_headroom (project row) | at least 0 V | 0.0538 V | ss_cold | transistors, extracted array | met |
| convert_offset_error (project row) | at most 0.5 LSB | 0.101 LSB | tt and ff_hot | transistors, extracted array | met |
| calibration_node_floor (project row) | at least -0.1 V | -0.0928 V | ff_hot, seed 2 (worst of 15 runs) | transistors, extracted array | met |
| calibration_node_headroom (project row) | at least 0 V | 0.0384 V | ss_cold, seed 4 (worst of 15 runs) | transistors, extracted array | met |
| calibration_plate_floor (project row) | at least -0.1 V | -0.0934 V | ff_hot, seed 2 (worst of 15 runs) | transistors, extracted array | met |
| calibration_range_margin (project row) | at least 8 codes | 8 | ss_cold and ff_hot (worst of 15 runs) | transistors, extracted array | met |
| calibration_flip_spread (project row) | at most 3 codes | 3 | ff_hot, seeds 1, 2 and 4 (worst of 15 runs) | transistors, extracted array | met |
| calibration_node_floor_ff_1v71 (project row) | at least -0.1 V | -0.1032 V | ff devices, 85 C, 1.71 V, seed 2 | transistors, extracted array | missed, listed |
| calibration_plate_floor_ff_1v71 (project row) | at least -0.1 V | -0.1036 V | ff devices, 85 C, 1.71 V, seed 2 | transistors, extracted array | missed, listed |
| bridge_error_ff_1v71 (project row) | at most 0.25 LSB | 0.168 LSB | ff devices, 85 C, 1.71 V, seed 1 | transistors, extracted array | met |
| sampling_lag (project row) | at most 2 ns | 1.05 ns | ss_cold | schematic | met |
| bootstrap_device_voltage (project row) | at most 1.95 V | 1.915 V | ff_hot | schematic | met |
| layout_unit_count (project row) | 130 | 130 | every corner | extracted array | met |
| cross_side_node_coupling (project row) | at most 0.1 fF | 0 fF | every corner | extracted array | met |
| logic_unlisted_failures (project row) | at most 0 | 0 | no corner | logic | met |
| reset_failures (project row) | at most 0 | 0 | no corner | logic | met |
| model_stored_code_error (project row) | at most 1 C_C step | 1.965 | ff_hot, seed 17 (worst of 60 runs) | model | missed, listed |
| model_cal_err (project row) | 0 runs of 20 | 0 | every corner | model | met |
| model_flip_spread_agreement (project row) | at most 2 codes | 1 | every corner | model and transistors, extracted array | met |
| model_dnl_nominal (project row) | at most 0.5 LSB | 0.1278 LSB | ss_cold | model | met |

Three rows are missed and listed in signoff/pending. The stored code lies up to 1.97 C_C steps from the noiseless balance at ff_hot, and more than one step on 4, 2 and 11 of the 20 seeds at tt, ss_cold and ff_hot, because each search ends on two or three decisions that carry 0.5 to 1.3 steps of noise each, the comparator's calibration mode and the kT/C of each trial's resets together (doc/controller.md, Noise of the stored code). No run raises CAL_ERR. At the crossing of ff devices, 85 C and 1.71 V the lowest MID and C_C plate fall to -0.103 and -0.104 V in calibration (doc/crossings.md).

## Static and dynamic figures

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Gain error, transistors | +0.01 % | +0.09 % | +0.01 % | convert testbench, extracted array |
| Offset error, transistors, nominal | +0.10 LSB | -0.06 LSB | +0.10 LSB | convert testbench, extracted array, no mismatch |
| Offset error over 20 mismatch seeds, sigma and worst | 0.90 LSB, +2.05 LSB | 0.89 LSB, +2.11 LSB | 0.90 LSB, -2.00 LSB | model, offset_error_lsb, with each seed's comparator offset |
| Fit error of six DC inputs | 0.21 LSB | 0.44 LSB | 0.21 LSB | convert testbench, extracted array |
| DNL after calibration, worst of 20 seeds, transitions to 1/128 LSB | 0.250 LSB | 0.282 LSB | 0.297 LSB | model |
| DNL with C_C held at 16, worst of 20 seeds | 0.270 LSB | 0.312 LSB | 0.156 LSB | model |
| SNDR at 499 kHz, -0.5 dBFS, worst of 20 seeds | 61.08 dB | 61.06 dB | 60.86 dB | model |
| ENOB, worst of 20 seeds | 9.85 bits | 9.85 bits | 9.82 bits | model |
| Largest spur | -78.0 dBc | -76.5 dBc | -75.9 dBc | model |
| Comparator input noise, conversion mode (estimate from .noise) | 152 uV rms | 122 uV rms | 187 uV rms | comparator schematic without mismatch, in the model testbench |
| Comparator input noise, calibration mode | 110 uV rms | 92 uV rms | 131 uV rms | the same |
| Stored C_C code less its noiseless balance | -1.22 to +1.07 steps | -1.11 to +0.88 steps | -1.56 to +1.97 steps | model |
| Stored C_C codes on the transistors, 5 seeds | 17 to 18 (P), 17 (N) | 17 to 18 (P), 17 to 18 (N) | 17 to 18 (P), 15 to 16 (N) | bridge testbench, extracted array |
| Walden figure of merit | 32.7 fJ/step | | | convert power at tt, model ENOB at tt |

CI does not compute the DNL with C_C at the noiseless balance or the calibration loss. `make model-balance` gives them for two seeds at one corner (Real-number model, DNL at the noiseless balance).

Gain and offset errors come from the best-fit line through the six DC inputs of the convert testbench (one conversion each), against the ideal 320 LSB/V and a code of 511.5 at 0 V. Each code carries up to half an LSB of quantization, so these figures are good to about +/-0.3 LSB. Every code is floor(512 + 512 (VINP - VINN) / VREF): side P holds its code with the dummy unit at 1 and side N the complement with the dummy at 0, which would put the transfer one LSB low, and side N's fine trim holds a centring code through the conversion cycles, which lifts it by one LSB (doc/controller.md). The Walden figure of merit uses the power of the convert testbench at tt and the worst ENOB of the model at tt.

![Model DNL, worst seed](model_dnl.png)

![Model spectrum](model_spectrum.png)

![Model transfer](model_transfer.png)

scripts/plots.py drew these three plots from the model runs of the sign-off run of commit 2174b10 (`make plots`, outside CI), and they have not been drawn again since. The DNL plot is the seed with the largest calibrated DNL, with the uncalibrated DNL of the same seed (C_C held at 16) beside it.

## Power

| Supply | tt |
|---|---|
| VDDA and VREF together, 1 MS/s | 30.2 uW |

The figure is the mean power of the VDDA and VREF sources of the convert testbench over its six conversion frames at tt, with the extracted array. VDDD, which feeds the controller and the kit buffers, is not included. The specification binds power at tt alone.

## Area

| Part | Area | Source |
|---|---|---|
| DAC array | 125.40 x 107.71 um, 13507 um2 | Drawn by layout/cdac.py, DRC clean, LVS matched |
| Controller | 12277 um2 of cells on a 26903 um2 floorplan | Stock OpenROAD flow on sky130hd (doc/flow.md) |
| Comparator, bootstrap switches, reset switches, drivers, C_C switches, kit buffers | about 6500 um2, an estimate | Not drawn yet. Three times the summed device area W (L + 1.2 um) with 0.6 um of diffusion per device, 2059 um2, plus 307 um2 of kit cells |
| Fine trims, a bank of 31 units and a bridge unit on each side | about 700 um2, an estimate | Not drawn. 64 units of 5.15 fF at the 3.2 um pitch of the C_C units in the drawn array, and 20 small devices a side |
| Macro | about 33000 um2, an estimate | The array, the controller's cells and the estimates above, with no allowance for routing between the blocks |

![DAC array](cdac_layout.png)

layout/plot_cdac.py drew the layout plot (`make layout-plot`).

## Calibration

After the release of RST_N the controller calibrates side P and then side N, 40 cycles each. It first nulls the comparator offset with a 6-bit coarse trim on the other side's lower bits, one LSB a code, and then with a 5-bit fine trim on the other side's TOP, about 0.1 mV a code, a fraction of one C_C step. It then searches the C_C code of the side twice, with MID and LOW reset to VSS (search A, 5 trials) and to VREF (search B, 4 trials over 16 codes around search A's flip). The stored code is the rounded mean of the two flip codes, (c_A + c_B + 1) >> 1. Every calibration decision is taken in the comparator's calibration mode, which joins four more MIM units to each integration node and has about 0.72 of the conversion mode's noise. CAL_ERR rises with CAL_DONE when a trim or fine code ended at an end of its range, or when both flips of a side lie at the same end of the C_C range, which means that the offset or the bridge error lies beyond what the calibration can take. Noise cannot raise it on a part whose flips keep the 8 codes of range margin that the bridge testbench shows. Outside calibration the fine trims stay at 0, except that side N's holds a centring code through the conversion cycles, which puts the 511/512 transition near 0 V.

## Known limitations

- The stored C_C code lies more than one step from its noiseless balance on some seeds of the model, because each calibration decision carries 0.5 to 1.3 C_C steps of noise even in the comparator's calibration mode (doc/controller.md). The row model_stored_code_error is listed as missed.
- At ff devices, 85 C and 1.71 V the calibration takes MID and the C_C plates to about -0.104 V, past the -0.1 V floor (doc/crossings.md).
- The gate of each C_C switch's ground device is kicked above VDDA and under VSS by its slow inverter (doc/switches.md). No row checks device voltage in that cell.
- The comparator's noise is an estimate from .noise at frozen points of its integration window, since ngspice has no periodic noise analysis.
- Only the DAC array and the controller are drawn. The other blocks, the fine trims among them, are simulated as schematics with estimated junction areas.
