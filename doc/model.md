# Real-number model

model/ginkgo_model.sv is the analog part of the macro as a real-number SystemVerilog model. It takes the controller lines of rtl/ginkgo_ctrl.sv and the two inputs, and returns COMP, so the model calibrates and converts exactly as the controller drives it. The model testbench runs it in Verilator, and the agreement, logic and reset testbenches in Icarus Verilog. Records too long for the transistors, such as a ramp over every code and a sine of 1024 samples, run on the model.

## Equations

Each side has three floating nodes, TOP, MID and LOW. A node that a reset holds sits at its reset level (TOP at VCM, MID at VCM, VSS or VREF, LOW at VSS or VREF). A node that floats keeps its charge

    Q_node = sum over its capacitors of C (V_node - V_other) + q_switch(V_node)

where the sum runs over the unit capacitors of every plate group on the node, the fringe of each group, the bridges, the parasitics to ground and the couplings to the other two nodes. When a reset opens, the node keeps the charge it held at that moment, plus a kT/C charge drawn from a Gaussian of variance kT C_node. When the plates move, the floating nodes are solved for their charges by Newton steps on the three coupled equations.

| Element | Model | Source |
|---|---|---|
| Units | One capacitance for each MIM unit of H, C_S, M, L and the dummy, with that seed's mismatch | ngspice `show c` on the extracted array |
| C_C | One capacitance for each 3 fF unit. An on bit puts its units from MID to ground, an off bit ties its plate to MID, so the unit drops out and the plate's own capacitance joins MID. The wiring between the plates of two bits joins MID to ground only while one of them is on and the other off | extracted array |
| Fine trim | One capacitance for each unit of the 5-bit bank on node X of each side (cells/finetrim.sp), the bridge unit from X into TOP and the wire of X. A code adds VREF C_code C_bridge / C_X to TOP's charge, and the bridge in series with the rest of X adds to TOP's capacitance | benches/model/capacitors.sp with that seed's mismatch |
| C_BU, C_BL | The bridge MIMs, with C_P2 and C_PBL, the extracted wiring beside them | extracted array |
| Parasitics | C_P1 on MID, C_P,LOW on LOW and TOP's own parasitic, to ground. Fringe between a node and the plates of its own groups adds to the group. Couplings between a node and the plates of another node's groups, and between TOP and LOW, are kept as such | extracted array |
| Switch junctions | Capacitance of MID and of LOW against level, from 0 to 1.6 V in 0.2 V steps: the reset switches, and a C_C unit switch on and off. The MID curve is summed for the present C_C code, and its integral gives the charge (V1) | small-signal deck, benches/model/switches.sp |
| Sampling | H and C_S follow the input while SAMPLE is high and the drivers are off, lagging it by the time constant that the bootstrap testbench measures at that level, v_plate = v_in - tau(v_in) dv_in/dt. The sample is taken when the TOP reset opens (C2) | benches/bootstrap.sp |
| Comparator | COMP = (V_TOPP - V_TOPN + n > V_os), decided at the falling edge of an enabled cycle and held until the next. V_os is the offset of the comparator testbench at that seed, the same in both modes, since the nulls and searches cancel whatever offset the calibration mode has and the conversion sees its own. n is a Gaussian draw for every decision (V2), with the calibration mode's noise while cmp_cal is high and the conversion mode's otherwise | benches/comparator.sp, benches/blocks/comparator_noise.sp |

The noise of the comparator comes from .noise at three frozen points of the integration window, with the input set to the comparator's own offset so that the latch is balanced. ngspice has no periodic noise analysis, so the figure is an estimate. Every random draw has a fixed seed derived from the mismatch seed.

The model leaves out the comparator's input capacitance and kickback, the settling of the drivers and switches, charge injection, leakage, and the junction charge that a C_C switch carries across a change of its state. The controller changes C_C only while MID is reset, and the model counts any change on a floating MID (floating_cc_changes, zero in every run).

## Model testbench

scripts/model_bench.py is the command testbench `model` of signoff/ginkgo.toml. It lists its blocks in `cell` and runs at each corner and mismatch seed:

1. benches/model/capacitors.sp lists every capacitor of the extracted array with that seed's mismatch, and the script sorts them into the elements above by their nets.
2. benches/model/switches.sp reads the switch capacitance of MID and LOW against level at 1 MHz.
3. benches/comparator.sp gives the comparator's offset at that seed.
4. benches/blocks/comparator_noise.sp gives the noise estimate of each mode, with the input at that offset.
5. benches/bootstrap.sp gives the tracking lag at nine input levels.
6. The script writes these values into model_parameters.txt in the run's folder and runs build/model/model_bench, the Verilator build of the model with the controller and benches/model/model_bench.sv, with `+parameters=` naming that file.

The model testbench releases RST_N and calibrates with noise on every decision. It then finds every transition of the static transfer without noise, so the calibrated DNL is that of the transfer that the noisy calibration leaves. Next it converts a coherent sine of 1024 samples with 511 cycles (499 kHz) at -0.5 dBFS with kT/C and comparator noise, and last it finds the transfer again with C_C held at code 16 for the uncalibrated DNL. The transfer with C_C held on each side at the code nearest its noiseless balance, the calibration's ideal, is found before the last one only outside CI (DNL at the noiseless balance, below).

The transitions are found by benches/model/transitions.sv. It converts DC levels 1 LSB apart over 1.02 times the range, which brackets every transition between two levels, and then halves each bracket until it is 1/128 LSB wide. Every conversion narrows all the brackets that it cuts, so a transfer takes about 8,700 conversions, half of what the ramp of 17 conversions a code took before, and no DNL figure falls on a grid coarser than 1/128 LSB. A level is set as DRDY brings the code of the level before it, so the search loses no frame. A conversion that contradicts a monotonic transfer is counted (nonmonotonic_conversions), and a transition that lies outside the searched span is marked and fails the run. scripts/linearity.py takes the DNL and the end-point INL from the transitions, with the mean code width between the first and the last, as it takes them by code density from a ramp. It refuses a record with a transition missing, given twice, unresolved, garbled or known to worse than 1/64 LSB. tests/test_bisect.py runs the search in Icarus on set transfers (random transitions read back to 1/128 LSB, one code twice as wide, two codes swapped, a transfer wider than the span) and feeds the reader garbled records, and tests/test_linearity.py holds the known-answer tests of the SNDR.

| Figure | Meaning |
|---|---|
| trim_p, fine_p, flip_a_p, flip_b_p, stored_p (and N), cal_err | The codes that the calibration found, as the controller holds them |
| flip_spread_codes | The largest difference between the two flips of a side |
| dnl_lsb, inl_lsb, worst_code | Largest DNL and end-point INL after calibration, every code, and the code of the largest DNL |
| offset_error_lsb | Code of the best-fit line through the calibrated transitions at 0 V, less 511.5 (the convert testbench's definition); positive when the codes lie high |
| dnl_balance_lsb | The same with C_C held at the codes nearest the noiseless balance, printed only by `make model-balance` |
| calibration_loss_lsb | dnl_lsb less dnl_balance_lsb, what the calibration's own error costs, printed only by `make model-balance` |
| dnl_uncal_lsb, inl_uncal_lsb | The same with C_C held at 16 |
| missing_codes, nonmonotonic_conversions | Codes of zero width after calibration, and the conversions of both transfers that a monotonic transfer would not give |
| sndr_db, enob_bits, spur_dbc | Near-Nyquist sine with noise |
| balance_p, balance_n | The fractional code where the weight error of bits 5 to 0 against bit 6 in the conversion's condition crosses zero, without noise |
| stored_error_p_steps, stored_error_p_lsb (and N), stored_code_error_steps | The stored code less the balance, in C_C steps, the weight error left at the stored code, and the larger distance of the two sides (row model_stored_code_error) |
| offset_mv, noise_uv, noise_cal_uv | The comparator figures that the run used: the offset, and the noise of the conversion mode and of the calibration mode |

### Building the model

`make model-build` compiles rtl/ginkgo_ctrl.sv, model/ginkgo_model.sv, benches/model/model_bench.sv and benches/model/transitions.sv with Verilator 5.046 into build/model/model_bench, in about 20 s on three jobs. `make test`, `make model` and `make model-balance` build it first, and make builds it again whenever one of the four sources changes. The build takes the controller as it is at that moment. build/model/model_bench.sha256 lists the sources of the build, and the model testbench stops with an error when the binary is missing or was built from other sources, so after you change the controller, run make before `signoff`.

The parameters of a corner and seed are read at run time. The parameter file has one value a line, as NAME I J K VALUE with the unused indices 0 (for example `unit_c 0 1 2 1.299270000e-13` is unit 2 of group H8 on side P, in farads). The model stops with an error on a name or index that it does not know, on a line that does not read, or on a file that it cannot open, and the scripts check that it read as many values as they wrote. Without `+parameters=` the model keeps its design values, as in the logic testbench.

### Icarus against Verilator

`make model-compare` runs the model testbench, the transfer at the balance included, in Icarus and in Verilator on one parameter file, and the agreement testbench's model on its five inputs without comparator noise, and compares every record and every printed figure. It takes the parameter file of the tt run without mismatch from the last `make model`, and `make model-compare COMPARE_PARAMETERS=FILE` takes another. It fails when any record or figure differs.

With the transition search, on the parameters of the ff_hot run without mismatch (`make model-compare COMPARE_PARAMETERS=build/signoff/ginkgo.sim.model/spec/model/ff_hot/model_parameters.txt` after `signoff sim signoff/ginkgo.toml model --corner ff_hot`, on the drawing with binary H groups), the two simulators gave the same records and figures throughout. The model testbench took 33.8 s in Icarus and 0.4 s in Verilator.

| Record | Noise | Lines or figures | Icarus against Verilator |
|---|---|---|---|
| Transitions after calibration | on every decision of the calibration, none in the search | 1025 lines, 8684 conversions | the same |
| Sine at 499 kHz | kT/C and comparator | 1024 codes | the same |
| Transitions at the noiseless balance | none | 1025 lines, 8684 conversions | the same |
| Transitions with C_C at 16 | none | 1025 lines, 8683 conversions | the same |
| Figures printed by the model testbench | | 24 | the same |
| Agreement's calibration and five codes | none | 16 | the same |

Both calibrated with noise to flips 14 and 19 on side P and 14 and 18 on side N, storing 17 and 16. Without noise both found flips 16 and 17 (P) and 14 and 17 (N), stored 17 and 16, and converted the agreement's inputs to 150, 380, 575, 726 and 924.

The same comparison with the ramps, at commit 97ef939 on the parameters of the tt run without mismatch, also gave the same codes and figures throughout (17754 codes in each ramp). The noise draws did not move with the simulator. The Verilator testbench also repeats the Icarus testbench as it was before (commit 429426e). `signoff sim signoff/ginkgo.toml model --corner tt --samples 2 -j 1` at 429426e and at 97ef939 printed the same figures on seeds 1 and 2 and without mismatch, and wrote the same ramp, sine and ramp with C_C at 16.

### Run time

One run of the model testbench at tt was timed before and after the change to Verilator. The two `signoff sim signoff/ginkgo.toml model --corner tt --samples 2 -j 1` of the comparison above were started together on 2026-12-24 at 23:54 UTC, one in a copy of commit 429426e and one at commit 97ef939, while five bridge runs of another sign-off shared the 8 cores. The model's time is the testbench's line `the model took`, and the whole run's is from its first deck to its last line (`the run took` at 97ef939).

| Run at tt | Icarus with the balance ramp (429426e), model alone | Whole run | Verilator without it (97ef939), model alone | Whole run |
|---|---|---|---|---|
| Seed 1 | 131.9 s | 146.6 s | 1.1 s | 14.8 s |
| Seed 2 | 129.5 s | 140.9 s | 0.8 s | 17.1 s |
| No mismatch | 133.1 s | 145.1 s | 1.0 s | 16.6 s |

With the same records, balance ramp included, `make model-compare` timed the model testbench at 126.6 s in Icarus and 2.0 s in Verilator. A run now takes 15 to 17 s, nearly all of it in the block decks, the comparator's offset and the sampling lag above all. The 63 runs that CI makes of this testbench should therefore take about 1,000 CPU-seconds, where the sign-off run of commit 2174b10 spent about 8,500, and the Verilator build adds about 20 s to `make test`. The `.ci/run` of commit 56556e7 then took 1664 s in all (README.md, Run times), with about 10 s a model run. The transition search in place of the ramps takes the model's own part of a run from 0.8 s to 0.2 to 0.4 s.

### DNL at the noiseless balance

CI does not compute dnl_balance_lsb and calibration_loss_lsb. They need a fourth transfer, which feeds no row; as a ramp it took 42 to 46 s of each 141 to 147 s run in the Icarus runs of Run time above. `make model-balance` runs the model testbench with that transfer (`python3 scripts/model_bench.py --balance`, the bench `model` of benches/long.toml) at tt on mismatch seeds 1 and 2, and `make model-balance BALANCE_CORNER=ff_hot` at another corner. It prints both figures with every other figure of the testbench.

`make model-balance` with the transition search, on the drawing with binary H groups, gave these figures.

| Seed at tt | Stored C_C codes, P and N | C_C held at, P and N | dnl_lsb | dnl_balance_lsb | calibration_loss_lsb |
|---|---|---|---|---|---|
| 1 | 18 and 17 | 17 and 17 | 0.1097 | 0.1096 | 0.0001 |
| 2 | 17 and 18 | 17 and 17 | 0.1116 | 0.1116 | 0.0000 |

On these seeds the worst code does not lie at a 64-code boundary, so a C_C code more or less does not move the DNL. At commit 97ef939, with the ramps and the previous drawing, seed 1 read 0.1178 calibrated against 0.1763 at the balance, and seed 2 0.1763 in both.

### Stored code against the balance

Three things move the stored code away from the noiseless balance. The nulls stop one fine code short of their flip, which leaves up to about one C_C step of offset in the searches; the mean of the two flips takes it away. Each search returns the last code before its flip, so the mean (c_A + c_B + 1) >> 1 rounds half a step at most (design review R4). And the comparator's noise moves the last decisions of each search. With the present comparator the noise estimate is 0.15 mV rms at tt and 0.19 mV at ff_hot, while a C_C step near the balance is 0.16 to 0.2 mV at TOP in the searches, so the last two trials of each search are decided at a signal-to-noise ratio under one, and kT/C adds about half a step rms to every trial.

Three attempts at the row model_stored_code_error (at most one step, 20 seeds at every corner) are recorded here. Each figure comes from the model testbench with the parameters of a tt run without mismatch (the drawn array with the upper trims of -0.7 and -0.5 fF), run with 20 noise seeds in a copy of the testbench's folder.

| Attempt | Largest stored-code error, mean | Result |
|---|---|---|
| 1. Fine null below the coarse null, and search B in a window of 16 codes around search A's flip (doc/controller.md), so that the flips straddle the balance by about one step and no longer by a trim code | 2.17 steps, mean 0.95 (1.05 with the array trimmed to -1.5 and -1.3 fF) | Kept. Without any noise the error is 1.17 steps on side P (stored 16, balance 17.17): the mean of the searches' crossings sits 0.36 code (N 0.54 code) under the balance in the conversion's condition, because MID sits at other levels in the searches (design review V1), and the two floors take half a step more |
| 2. As 1, with the stored code (c_A + c_B + 2) >> 1, which takes away the bias of two searches that return the last code before the flip | 2.17 steps, mean 0.75; 0.17 without noise | The mean falls, the worst seed does not, and the rounding cases of the logic testbench (design review R4 and C1) then store one code high. Not kept |
| 3. As 1, with the comparator's noise halved and then taken away in the model, kT/C kept, to learn how far the noise must fall | 1.17 with half the noise, 1.17 with none (0.83 with the rounding of 2, 0.17 without kT/C either) | A comparator with at most half its present noise, and an unbiased mean, would be needed; the calibration cannot average the noise away within 40 cycles a side. Not done here |

A fourth attempt was made on the controller after the sign-off run showed the stored code truncating the balance on the transistors (doc/controller.md, Rounding of the stored code). Its figure is the model testbench at ff_hot with 20 mismatch seeds (`signoff sim signoff/ginkgo.toml model --corner ff_hot --samples 20`), against 2.652 steps at ff_hot in the run before it.

| Attempt | Largest stored-code error | Result |
|---|---|---|
| 4. Search B with the other side's fine code one above its null, so that the two flips straddle the balance by half a fine step more and the mean rounds instead of truncating | 2.513 steps at ff_hot, 11 of 20 seeds over one step | Kept: it centres the stored code on the transistors (bridge_error 0.288 to 0.168 LSB at ss_cold), but the noise still dominates |

Three more attempts followed with the comparator's calibration mode (doc/comparator.md), which takes every decision of the nulls and searches at about 0.72 of the conversion mode's noise. Attempts 6 and 7 ran the model testbench's binary on the 60 parameter files of the sign-off run of commit aa24d5c, with the comparator's noise scaled by 0.7 and five sets of noise draws a file, and give the mean over the five sets of the worst of 20 seeds (doc/controller.md, Noise of the stored code).

| Attempt | Largest stored-code error, tt, ss_cold, ff_hot | Result |
|---|---|---|
| 5. Every calibration decision in the comparator's calibration mode (`signoff sim signoff/ginkgo.toml model --corner C` at commit daf083f, 20 seeds) | 1.219, 1.107 and 1.965 steps; 4, 2 and 11 of 20 seeds over one step, against 1.863, 1.204 and 1.645 with 6, 2 and 8 over in the run of commit aa24d5c | Kept. The error falls at tt and ss_cold, while at ff_hot the new noise draws land worse than the old ones. The mean of the worst over five sets of draws falls from 1.92, 1.29 and 2.73 to 1.35, 1.10 and 2.27 |
| 6. As 5, with no extra fine code in search B and the stored code (c_A + c_B + 2) >> 1, since one fine code is about a whole C_C step at ff_hot and half a step at tt | 1.38, 1.12 and 2.55; without any noise 0.82, 0.64 and 0.73, against 0.82, 0.70 and 1.16 | Not kept: it takes the bias away without noise, but the noise of the last decisions weighs more without the lift |
| 7. As 5, with the comparator's noise taken away in the model, kT/C kept, to learn how far the noise must fall | 0.92, 0.95 and 1.68; 29 of 300 runs over one step | Not a design. The kT/C of each trial's own resets, about 0.6 step at ff_hot, alone misses the row there |

The row stays listed in signoff/pending with these attempts. The budget in doc/controller.md shows why: each search ends on two or three decisions with 0.5 to 1.3 steps of noise each, and about 15 decisions near each flip would be needed at ff_hot, where the 40 cycles a side leave room for none beyond the present schedule.

## Agreement testbench

scripts/agreement_bench.py is the command testbench `agreement`. It runs benches/agreement.sp, a conversion of five differential DC inputs (-1.13, -0.41, 0.2, 0.67 and 1.29 V) on the transistors with the extracted array and the controller in co-simulation, and then the model with that corner's parameters on the same inputs, read from the input waveform of the transistor run. The transistors are silent in transient, so the model runs without noise. The input of 0.2 V lies half an LSB under the step from 575 to 576, near the boundary of bit 6. code_error_lsb is the largest difference of the two codes.

The two runs also print the trim, fine, flip and stored codes of each side. spread_error_codes (row model_flip_spread_agreement, at most 2) is the larger difference, of the two sides, between the transistors' flip spread and the model's, and flip_error_p_codes and flip_error_n_codes give the largest difference of a flip code itself.

### Where the model cannot follow the transistors

The model has no charge injection and no settling, and its comparator has a fixed offset. On the transistors the reset openings leave a residue on TOP that differs between the nulls and the searches: search B's openings leave -0.05 to -0.07 mV on side P and +0.06 mV on side N against the null (doc/controller.md), about half a C_C step. Both flips move by that residue in opposite directions against the model's, so the transistors' spread can differ from the model's by about one code, and the stored mean does not move. The level dependence of MID's switch junctions is in the model, but the junction charge that a C_C switch carries across a change of its state is not, so the model's balance can sit a fraction of a step away from the transistors' (the model's noiseless calibration crosses -0.36 code on side P and -0.54 code on side N from its own conversion balance, in a probe of the tt parameters without mismatch).

## Logic and reset testbenches

benches/logic/logic_bench.sv is the self-checking testbench of the controller around the model (row logic_bench). It plants bridge errors and comparator offsets on each side, adds a noisy comparator, and checks the trim, flip and stored codes, CAL_ERR, the calibration schedule and the conversion codes against the model's transfer. benches/logic/reset_test.sv releases RST_N at fifteen phases of CLK and in the middle of each side's calibration and of a conversion, and counts every output bit that is unknown (row reset_test).

Every conversion code of the controller is floor(512 + 512 (VINP - VINN) / VREF). Side P holds its code with the dummy at 1 and side N the complement with the dummy at 0, which would leave the transfer one LSB low; side N's fine trim holds a centring code through the conversion cycles (doc/controller.md), which lifts it by one LSB. The transistors show the same (+1.37 V converts to 950), and the convert testbench prints the offset error (row convert_offset_error).

## Design failures

| What failed | Cause | Fix |
|---|---|---|
| The first model took 0.85 ms of CPU a clock cycle, so one seed would have taken 7 minutes | Icarus spends about a microsecond on each statement, and the model solved both sides with loops over every plate group at every line change | The node sums are kept up to date only when a line or a code changes, the plates enter through tables of each bit group, and a side is solved only before a decision or a reset that opens. 0.14 ms a cycle with the controller |
| The model read the lower bridge 1.4 % light against M3, while ngspice on the extracted array read them equal | The extraction has 0.26 fF between TOP and LOW. LOW swings ten times more than MID, so this coupling carries 1.2 % of the weight of L. The model had lumped it to ground | TOP to LOW is a coupling of its own in the model, checked against an AC deck of the extracted array |
| The model's C_C step at code 16 was 2.04 fF against 2.85 fF in an AC deck of the extracted array with the real switches, and the steps of bits 0 to 2 were half those of bits 3 and 4 | The wiring between the plates of two C_C bits had been counted as capacitance of one plate to ground. It is shorted when both bits are off and grounded when both are on | Each pair of plates is a capacitance of its own, which joins MID only while one bit is on and the other off. The model then gives 2.84 fF, and the MID capacitance at code 16 agrees with the AC deck to 0.1 fF |
| The noise estimate read 645 uV rms at tt with mismatch, against 153 uV without | With the comparator's offset at the input, the latch left its balance inside the window and the last frozen point had almost no gain | The noise deck sets its input to the comparator's offset |
| The first sine clipped at +1.6 dBFS | The amplitude was taken from the peak-to-peak full scale | The amplitude is VREF times 10^(-0.5/20), differential peak |
| The first model runs with the calibration mode stopped in the noise deck with "Undefined parameter [calmode]" | The deck held input_dc and calmode on one .param line, and the testbench replaces the whole line that sets input_dc | The deck gives each parameter its own line |
| Then 19 of the 20 tt runs stopped with "calibration mode has no sound estimate" (variances of 7.8e-6 and 33 V^2 at frozen points) | The input sat at the conversion mode's offset of the seed, and the calibration mode's offset differs by up to 1.4 mV, so its latch left balance inside the window, as in the failure of 645 uV above | The noise of both modes is estimated on the nominal comparator at the run's corner, balanced at 0 V |
| In the first Verilator build every comparator decision drew the same noise, and the calibration's codes differed from Icarus on the same parameters | Verilator 5.046 takes the seed of $dist_normal as an output alone, so it turned comparator_seed, which no other block reads, into a local variable that starts at zero on every call | The two seeds are declared public to Verilator, which keeps them module variables. Both simulators then give the same draws |

## Results

In the sign-off run of README.md (commit 013fead, 20 seeds at each corner, transitions found to 1/128 LSB) the calibrated DNL was at most 0.250 LSB at tt, 0.282 LSB at ss_cold and 0.297 LSB at ff_hot, and the uncalibrated DNL (C_C at 16) at most 0.270, 0.312 and 0.156 LSB. The SNDR was at least 61.08, 61.06 and 60.86 dB. The stored codes lay within -1.56 to +1.97 C_C steps of the noiseless balance; 4, 2 and 11 of the 20 seeds lay more than one step away at tt, ss_cold and ff_hot (row model_stored_code_error, listed). No run raised CAL_ERR (row model_cal_err). The offset error of the calibrated transfer had a sigma of 0.90, 0.89 and 0.90 LSB over the 20 seeds and a worst of +2.05, +2.11 and -2.00 LSB, set by each seed's comparator offset in the conversion mode. The noise figures changed once with the move to Verilator, whose $dist_normal draws other numbers than Icarus for the same seed.

The agreement testbench, which runs the model without noise, gave identical codes on all five inputs at every corner, and its flip spreads differed from the transistors' by at most 1 code (row model_flip_spread_agreement).
