# Real-number model

model/ginkgo_model.sv is the analog part of the macro as a real-number SystemVerilog model. It takes the controller lines of rtl/ginkgo_ctrl.sv and the two inputs, and returns COMP, so the model calibrates and converts exactly as the controller drives it. It runs in Icarus Verilog. Records too long for the transistors, such as a ramp over every code and a sine of 1024 samples, run on the model.

## Equations

Each side has three floating nodes, TOP, MID and LOW. A node that a reset holds sits at its reset level (TOP at VCM, MID at VCM, VSS or VREF, LOW at VSS or VREF). A node that floats keeps its charge

    Q_node = sum over its capacitors of C (V_node - V_other) + q_switch(V_node)

where the sum runs over the unit capacitors of every plate group on the node, the fringe of each group, the bridges, the parasitics to ground and the couplings to the other two nodes. When a reset opens, the node keeps the charge it held at that moment, plus a kT/C charge drawn from a Gaussian of variance kT C_node. When the plates move, the floating nodes are solved for their charges by Newton steps on the three coupled equations.

| Element | Model | Source |
|---|---|---|
| Units | One capacitance for each MIM unit of H, C_S, M, L and the dummy, with that seed's mismatch | ngspice `show c` on the extracted array |
| C_C | One capacitance for each 3 fF unit. An on bit puts its units from MID to ground, an off bit ties its plate to MID, so the unit drops out and the plate's own capacitance joins MID. The wiring between the plates of two bits joins MID to ground only while one of them is on and the other off | extracted array |
| C_BU, C_BL | The bridge MIMs, with C_P2 and C_PBL, the extracted wiring beside them | extracted array |
| Parasitics | C_P1 on MID, C_P,LOW on LOW and TOP's own parasitic, to ground. Fringe between a node and the plates of its own groups adds to the group. Couplings between a node and the plates of another node's groups, and between TOP and LOW, are kept as such | extracted array |
| Switch junctions | Capacitance of MID and of LOW against level, from 0 to 1.6 V in 0.2 V steps: the reset switches, and a C_C unit switch on and off. The MID curve is summed for the present C_C code, and its integral gives the charge (V1) | small-signal deck, benches/model/switches.sp |
| Sampling | H and C_S follow the input while SAMPLE is high and the drivers are off, lagging it by the time constant that the bootstrap testbench measures at that level, v_plate = v_in - tau(v_in) dv_in/dt. The sample is taken when the TOP reset opens (C2) | benches/bootstrap.sp |
| Comparator | COMP = (V_TOPP - V_TOPN + n > V_os), decided at the falling edge of an enabled cycle and held until the next. V_os is the offset of the comparator testbench at that seed, n a Gaussian draw for every decision, calibration included (V2) | benches/comparator.sp, benches/blocks/comparator_noise.sp |

The noise of the comparator comes from .noise at three frozen points of the integration window, with the input set to the comparator's own offset so that the latch is balanced. ngspice has no periodic noise analysis, so the figure is an estimate. Every random draw has a fixed seed derived from the mismatch seed.

The model leaves out the comparator's input capacitance and kickback, the settling of the drivers and switches, charge injection, leakage, and the junction charge that a C_C switch carries across a change of its state. The controller changes C_C only while MID is reset, and the model counts any change on a floating MID (floating_cc_changes, zero in every run).

## Model testbench

scripts/model_bench.py is the command testbench `model` of signoff/ginkgo.toml. It lists its blocks in `cell` and runs at each corner and mismatch seed:

1. benches/model/capacitors.sp lists every capacitor of the extracted array with that seed's mismatch, and the script sorts them into the elements above by their nets.
2. benches/model/switches.sp reads the switch capacitance of MID and LOW against level at 1 MHz.
3. benches/comparator.sp gives the comparator's offset at that seed.
4. benches/blocks/comparator_noise.sp gives the noise estimate, with the input at that offset.
5. benches/bootstrap.sp gives the tracking lag at nine input levels.
6. The script writes these values into ginkgo_parameters.svh, compiles the model with the controller and benches/model/model_bench.sv, and runs it.

The model testbench releases RST_N and calibrates with noise on every decision. It then converts a ramp over the whole range without noise, with at least 16 conversions a code, so the calibrated DNL is the static transfer that the noisy calibration leaves. Next it converts a coherent sine of 1024 samples with 511 cycles (499 kHz) at -0.5 dBFS with kT/C and comparator noise, and last a second ramp with C_C held at code 16 for the uncalibrated DNL. scripts/linearity.py computes the DNL by code density and the SNDR from the spectrum, and tests/test_linearity.py holds its known-answer tests.

| Figure | Meaning |
|---|---|
| dnl_lsb, inl_lsb | Largest DNL and end-point INL after calibration, every code |
| dnl_uncal_lsb, inl_uncal_lsb | The same with C_C held at 16 |
| sndr_db, enob_bits, spur_dbc | Near-Nyquist sine with noise |
| stored_p, stored_n, balance_p, balance_n | Stored C_C codes, and the fractional code where the weight error of bits 5 to 0 against bit 6 in the conversion's condition crosses zero, without noise |
| stored_error_p_steps, stored_error_p_lsb (and N) | The stored code less the balance, in C_C steps, and the weight error left at the stored code |
| offset_mv, noise_uv | The comparator figures that the run used |

The stored code sits on average half a step below the balance, because each search returns the last code before the flip (design review R4 and C1). Comparator noise moves the last decisions of a search and adds to that (V2).

## Agreement testbench

scripts/agreement_bench.py is the command testbench `agreement`. It runs benches/agreement.sp, a conversion of five differential DC inputs (-1.13, -0.41, 0.2, 0.67 and 1.29 V) on the transistors with the extracted array and the controller in co-simulation, and then the model with that corner's parameters on the same inputs, read from the input waveform of the transistor run. The transistors are silent in transient, so the model runs without noise. The input of 0.2 V lies half an LSB under the step from 575 to 576, near the boundary of bit 6. code_error_lsb is the largest difference of the two codes.

## Logic and reset testbenches

benches/logic/logic_bench.sv is the self-checking testbench of the controller around the model (row logic_bench). It plants bridge errors and comparator offsets on each side, adds a noisy comparator, and checks the trim, flip and stored codes, CAL_ERR, the calibration schedule and the conversion codes against the model's transfer. benches/logic/reset_test.sv releases RST_N at fifteen phases of CLK and in the middle of each side's calibration and of a conversion, and counts every output bit that is unknown (row reset_test).

Every conversion code of the controller is floor(511 + 512 (VINP - VINN) / VREF), one LSB under the midpoint convention, because side P holds its code with the dummy at 1 and side N the complement with the dummy at 0. The transistors show the same (+1.37 V converts to 949), and the datasheet gives it as the offset error.

## Design failures

| What failed | Cause | Fix |
|---|---|---|
| The first model took 0.85 ms of CPU a clock cycle, so one seed would have taken 7 minutes | Icarus spends about a microsecond on each statement, and the model solved both sides with loops over every plate group at every line change | The node sums are kept up to date only when a line or a code changes, the plates enter through tables of each bit group, and a side is solved only before a decision or a reset that opens. 0.14 ms a cycle with the controller |
| The model read the lower bridge 1.4 % light against M3, while ngspice on the extracted array read them equal | The extraction has 0.26 fF between TOP and LOW. LOW swings ten times more than MID, so this coupling carries 1.2 % of the weight of L. The model had lumped it to ground | TOP to LOW is a coupling of its own in the model, checked against an AC deck of the extracted array |
| The model's C_C step at code 16 was 2.04 fF against 2.85 fF in an AC deck of the extracted array with the real switches, and the steps of bits 0 to 2 were half those of bits 3 and 4 | The wiring between the plates of two C_C bits had been counted as capacitance of one plate to ground. It is shorted when both bits are off and grounded when both are on | Each pair of plates is a capacitance of its own, which joins MID only while one bit is on and the other off. The model then gives 2.84 fF, and the MID capacitance at code 16 agrees with the AC deck to 0.1 fF |
| The noise estimate read 645 uV rms at tt with mismatch, against 153 uV without | With the comparator's offset at the input, the latch left its balance inside the window and the last frozen point had almost no gain | The noise deck sets its input to the comparator's offset |
| The first sine clipped at +1.6 dBFS | The amplitude was taken from the peak-to-peak full scale | The amplitude is VREF times 10^(-0.5/20), differential peak |

## Results

In the `.ci/run` of commit 6e9ff89 (20 seeds at each corner) the calibrated DNL was at most 0.41 LSB at tt and ss_cold and 0.35 LSB at ff_hot, the uncalibrated DNL at most 0.29 LSB, and the SNDR at least 60.75 dB (ff_hot). The stored codes were 12 to 17, within -2.1 to +2.2 C_C steps of the noiseless balance, and no run raised CAL_ERR. The agreement testbench gave identical codes on all five inputs at every corner. The stretch row of 0.3 LSB is missed on 4, 4 and 3 of the 20 seeds.
