# Comparator

The comparator is a StrongARM latch with an NMOS input pair, followed by two skewed inverters and a NOR set-reset latch that holds the decision through the reset phase. It is one hand-written subcircuit, `comparator`, in cells/comparator.sp, and it runs entirely on VDDA. It has two modes. The conversion mode decides fast, and the calibration mode (CAL high) trades time for noise by joining more capacitance to dp and dn.

While CLK is low, six minimum PMOS switches precharge the four internal nodes to VDDA and equalize each pair (dp with dn, xp with xn). When CLK rises, the tail switch turns on and the input pair discharges dp and dn at a rate set by its input. Once dp and dn have fallen by about one threshold, the cross-coupled NMOS pair starts to discharge xp and xn, and the PMOS pair then completes the regeneration. The side whose input is higher pulls its output node (xp for INP) to VSS. Its inverter sets the NOR latch, so Q goes high when INP > INN. Both outputs return to VDDA during reset, so both latch inputs are low and Q holds.

An NMOS input pair was chosen from headroom. At ss_cold the input device has a threshold of 0.71 V and sees 0.75 V of gate-source voltage at 0.8 V common mode, which leaves it in moderate inversion. The kit's PMOS has a threshold near 0.95 V at tt and higher at ss_cold, so a PMOS pair would have only 0.91 V of source-gate voltage at VDDA = 1.71 V and would be nearly off. The NMOS pair also has the smaller Pelgrom constant (3.36 mV um per device against 5.86 mV um).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| INP, INN | in | common mode 0.8 V | Inputs (gates of the 12/0.5 pair), fed by the two DAC top nodes |
| CLK | in | 0 to VDDD | High evaluates, low resets. A local inverter pair rebuffers it on VDDA, so it loads the driving gate with about 2 fF |
| CAL | in | 0 to VDDD | High selects the calibration mode. A local inverter pair rebuffers it on VDDA, so the switch gates swing rail to rail on VDDA. Change it only while CLK is low |
| Q | out | 0 to VDDA | High when INP > INN. Held by the SR latch from the decision until the next evaluation |
| VDDA | supply | 1.71 to 1.89 V | Every device, including the clock buffer and the SR latch |
| VSS | ground | | Bulk of every NMOS |

## Timing

| Quantity | Conversion mode | Calibration mode | Condition |
|---|---|---|---|
| CLK rise to Q at VDDA/2, 0.3 mV input | 4.5 ns at tt, 6.4 ns at ss_cold, 3.6 ns at ff_hot | 11.6 ns at tt, 16.8 ns at ss_cold, 9.1 ns at ff_hot | Target 10 ns at ss_cold in the conversion mode (architecture, Blocks), 20 ns in the calibration mode |
| CLK rise to Q at VDDA/2, 1 uV input | | 20.9 ns at ss_cold | Within the 35.7 ns low half of the system clock |
| Reset to within 10 mV of VDDA on every internal node | 6.2 ns at ss_cold | 31.2 ns at ss_cold | Give CLK at least 10 ns low between conversion decisions, and at least 100 ns before a calibration decision |
| Q after CLK falls | unchanged | unchanged | Q may change only during the next evaluation |

In the analog top CLK comes from a sky130_fd_sc_hd__nor2_1 on VDDD, and Q drives one sky130_fd_sc_hd__buf_2. Both loads are in every testbench below. Note that Q settles well inside the low half of the system clock (35.7 ns), so the controller can sample it at the next rising edge.

## Sizing

Each first-cut size came from the hand figure written beside the device in the cell, and the simulations below then moved some of them.

| Devices | Size (um) | Reason |
|---|---|---|
| Input pair | 12 / 0.5 | Pelgrom, sqrt(2) x 3.36 mV um / sqrt(6 um2) = 1.94 mV sigma. gm/ID is about 15 at tt and 19 at ss_cold |
| Tail | 2 / 0.5 | Triode switch of about 1 kohm, 70 mV at 72 uA. The first cut (1 / 0.5) gave 8.2 ns at ss_cold once the integration capacitors were added |
| Latch NMOS | 4 / 0.5 | 3.4 mV sigma, divided by the gain of the integration phase |
| Latch PMOS | 2 / 0.5 | 8.3 mV sigma, acts last and weighs least |
| MIM on dp, dn | 5 x 5 (53 fF) | Integration charge for noise, and holds the clock kick below 1.95 V |
| MIM on xp, xn | 3 x 3 (20 fF) | Integration charge for noise |
| Precharge and equalizing switches | 0.42 / 0.15 | Smallest feedthrough, ample time in 35 ns of reset |
| Output inverters | N 1 / 0.15, P 0.42 / 0.15 | Threshold skewed low, so neither latch input fires while xp and xn fall together |
| CAL buffer | N 0.42 / 0.15, P 0.84 / 0.15 | CAL is static between decisions |
| Calibration switches on dp, dn | low-Vt N 1 / 0.15 and low-Vt P 1 / 0.5, a transmission gate | At most 26 kohm over dp's swing at ss_cold, so 5.5 ns with 212 fF, against a window of 21 ns. The PMOS is 0.5 long because at 0.35 it leaks 400 nA per um at ff_hot |
| MIM on the far plates fdp, fdn | 4 x (5 x 5), 212 fF | About 300 fF on dp in all, so phase 1 lasts about 7 ns at 36 uA a side. Sized so that 0.3 mV decides in 17 ns at ss_cold |
| Far-plate hold | P 0.42 / 0.15 to VDDA, on with CAL low | About 10 kohm, so it refills 212 fF in about 2 ns and holds the plate within 1 mV against 64 nA of switch leakage |

The hand noise figure is 2kT(2ID/gm)/Q for about 130 fC integrated a side, or 0.09 mV rms. The .noise estimate below comes out higher (0.15 mV at tt), since it includes the latch devices and uses the kit's noise model in place of a channel noise factor of 1.

## Calibration mode

With CAL high, a transmission gate on each of dp and dn joins a far plate (fdp, fdn) that carries four 5 x 5 MIM units with their bottom plates on VSS. The input pair then integrates onto about 300 fF in place of about 85 fF, so the integration window grows from 4.2 to 13.8 ns at tt and the thermal noise of the pair falls about as the window grows. The tail current, the latch and the output stage are the same in both modes. With CAL low both gates are off and a small PMOS holds each far plate at VDDA, so no plate is left to leakage when CAL falls.

The gates are low-Vt in both halves. A gate of standard devices is dead over the middle of dp's swing at ss_cold, where the NMOS loses its overdrive above 0.8 V and the PMOS below 1.1 V (373 kohm at 0.9 V for 1 um). With low-Vt devices the worst point is about 26 kohm um at ss_cold. The 1 um gates let the far plate lag dp by up to 240 mV at the first quarter of the window and by 24 to 35 mV at the last, and the 2 um gates of attempt 2 below lagged less but gave only 1.5 % less noise at tt. The channel noise of the gate is about 1 % of the mode's variance.

The mode's noise estimate is about 0.72 of the conversion mode's (table below), not the half that the capacitance alone would give. The pair's flicker noise sets the floor. It is integrated from 1 kHz, so a longer window lowers it only through the logarithm of its bandwidth. The split of the weighted variance below was read from the per-device spectra of the noise estimate on a scratch copy of benches/blocks/comparator_noise.sp that asks .noise for them, with the cell of commit bcff8f5.

| Corner | Mode | Pair, thermal | Pair, flicker | Latch NMOS | Switches and holds | Total |
|---|---|---|---|---|---|---|
| tt | conversion | 59 % | 34 % | 7 % | 0 % | 152 uV |
| tt | calibration | 35 % | 53 % | 12 % | 1 % | 110 uV |
| ss_cold | calibration | 24 % | 64 % | 10 % | 1 % | 92 uV |
| ff_hot | calibration | 40 % | 41 % | 18 % | 1 % | 131 uV |

The pair's flicker noise alone gives 79, 74 and 84 uV at tt, ss_cold and ff_hot, above half of the conversion mode's figure at tt and ss_cold (76 and 61 uV). Only a larger gate area of the input pair lowers it, and that would change the conversion mode's offset, input capacitance and delay. A lower tail current in the mode does not help within the time either (Attempts at the calibration mode's noise), since the pair's gm falls with its current while its gm/ID rises only slowly.

Use the calibration mode for every decision of a calibration, the offset null as well as the C_C searches. The offset differs between the modes, because the latch's share of it is divided by the gain of a longer integration. On the five seeds of the offset testbench at tt it read -2.85, 2.65, -0.55, 1.95 and 2.90 mV with CAL high, against -2.55, 2.35, 0.75, 0.55 and 3.65 mV with CAL low (a scratch copy of benches/comparator.sp with CAL tied to VDDD, `--samples 5`, commit bcff8f5). A null made in one mode therefore leaves up to 1.4 mV in the other.

You may change CAL only while CLK is low. A scratch run at ss_cold that dropped CAL in the reset after three calibration decisions gave the next four conversion decisions 6.28 to 6.38 ns, the same as with CAL low throughout, and the far plates were back at VDDA by the next clock edge.

## Results

All figures are from the schematic of commit bcff8f5. Each was made with `signoff sim -j 1 CONFIG BENCH --corner CORNER`, where CONFIG is signoff/ginkgo.toml for the comparator testbench and benches/blocks/blocks.toml for comparator_delay and comparator_noise. One run of comparator_delay gives both modes, and so does one run of comparator_noise.

| Figure | Name | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Decision delay, 0.3 mV, conversion | delay_ns | 4.53 ns | 6.38 ns | 3.60 ns |
| Decision delay, 0.3 mV, calibration | delay_cal_ns | 11.59 ns | 16.78 ns | 9.06 ns |
| Decision delay, 1 uV, calibration | delay_1uv_cal_ns | 14.60 ns | 20.86 ns | 11.25 ns |
| Energy per decision, reset included, conversion | energy_pj | 0.773 pJ | 0.730 pJ | 0.867 pJ |
| Energy per decision, reset included, calibration | energy_cal_pj | 2.16 pJ | 2.18 pJ | 2.19 pJ |
| Highest internal node, conversion | peak_v | 1.833 V | 1.735 V | 1.935 V |
| Highest internal node, calibration | peak_cal_v | 1.827 V | 1.730 V | 1.926 V |
| Reset of every internal node to within 10 mV of VDDA, conversion | reset_ns | 4.20 ns | 6.18 ns | 2.99 ns |
| Reset, calibration | reset_cal_ns | 21.6 ns | 31.2 ns | 15.4 ns |
| Input noise, estimate from .noise, conversion | noise_uv | 152.4 uV | 121.5 uV | 186.9 uV |
| Input noise, estimate from .noise, calibration | noise_cal_uv | 109.6 uV | 92.2 uV | 131.3 uV |
| Integration window, conversion | window_ns | 4.23 ns | 6.14 ns | 3.28 ns |
| Integration window, calibration | window_cal_ns | 13.84 ns | 20.76 ns | 10.53 ns |
| Kickback on 1 kohm and 2.2 pF, peak, conversion | kick_diff_mv, kick_common_mv | 0.79 mV differential, 3.87 mV common mode | | |
| Offset, five seeds, conversion | offset_mv | -2.55, 2.35, 0.75, 0.55, 3.65 mV (`--samples 5`) | | |

The internal nodes are dp, dn, xp, xn, fdp and fdn. The calibration mode's energy is higher mostly because the far plates are charged again in every reset. At 1 MS/s with 10 decisions a conversion the conversion mode draws 7.7 uW at tt.

The conversion mode's figures before the calibration mode was added are below. They were made with the benches of commit bcff8f5 on a scratch copy of the cell of commit aa24d5c that only adds the CAL port and ties fdp and fdn to VDDA, so they are measured as the table above is. The change stays within 2.3 % in every figure.

| Figure | tt | ss_cold | ff_hot | Change |
|---|---|---|---|---|
| delay_ns | 4.49 ns | 6.34 ns | 3.56 ns | +0.6 to +1.1 % |
| energy_pj | 0.766 pJ | 0.723 pJ | 0.848 pJ | +0.9 % at tt and ss_cold, +2.3 % at ff_hot |
| peak_v | 1.833 V | 1.735 V | 1.936 V | none |
| reset_ns | 4.14 ns | 6.10 ns | 2.94 ns | +1 to +2 % |
| noise_uv | 153.4 uV | 121.5 uV | 186.4 uV | -0.7 to +0.3 % |

The added delay and energy come from the junctions of the off gates on dp and dn (about 2 fF a side) and, at ff_hot, from the leakage of their PMOS while dp is low. The offset on the five seeds is unchanged. The noise figures before the change equal those of the earlier single-mode deck, so the longer reset before the first decision does not move the conversion mode's estimate.

The offset sigma was last run at tt with 30 seeds on the conversion mode before the calibration mode was added (2.56 mV, mean 0.20 mV, range -5.40 to 6.15 mV). With the five seeds unchanged it was not run again. The specification's limit on offset sigma is 6 mV and the design target in the architecture (Blocks) is 3 mV. The 30-seed rows at ss_cold and ff_hot were not run.

The delay bench was also run once at two supply crossings (VDDA set with `--at vdd`, VDDD left at the corner). ff_hot at VDDA = 1.71 V gave 3.66 ns, 9.34 ns in the calibration mode and a highest node of 1.751 V. ss_cold at VDDA = 1.89 V gave 6.09 ns, 16.14 ns in the calibration mode and 1.917 V.

## Offset testbench

benches/comparator.sp holds CAL low, so it measures the conversion mode. It feeds each input from a staircase source through 1 kohm with 2.2 pF to VSS, which stands for a DAC top node. The clock comes from a sky130_fd_sc_hd__nor2_1 driven by a pulse with 150 ps edges, and Q drives a sky130_fd_sc_hd__buf_2 on VDDD. Each step of the staircase starts in the middle of a reset half, so every step gets exactly one decision after 34 ns of settling.

The deck asks for mismatch (`.param mc_mm_switch=1`), so it runs only as samples of the offset_sigma row. One run makes two transients, and the mismatch draw is kept across them:

1. A coarse pass steps from -32 mV to +32 mV and back in 2 mV steps.
2. A fine pass steps in 0.1 mV through 3 mV around each coarse flip, one ramp up and one down.

A flip point is taken halfway between the last step with the old decision and the first step with the new one. The figure offset_mv is the mean of the up and down flip points of the fine pass. It is the differential input V(INP) - V(INN) at which Q changes, so a positive offset means that INP must exceed INN by that amount before Q goes high.

The deck prints no figure when a flip is missing from either pass, and then prints an error line instead, so a failed search voids the sample. This was checked with a 40 mV input offset, which failed both samples. The sign was checked in a scratch copy that adds +5 mV to INP: seeds 1 and 2 moved from -2.55 and 2.35 mV to -7.55 and -2.65 mV, exactly 5 mV down. One run takes about 5.5 s of CPU time, so the row costs about 8 minutes of CPU at three corners and 30 seeds.

In 27 of the 30 tt samples the up and down flips fell on the same 0.1 mV step, and in the other three they differed by one step (0.1 mV). Hysteresis is therefore below the resolution of the bench.

## Noise estimate

ngspice has no periodic noise analysis, so benches/blocks/comparator_noise.sp gives an estimate. One run estimates the conversion mode (noise_uv) and then the calibration mode (noise_cal_uv). For each mode it first runs a transient with both inputs at VCM. The first evaluation follows 108 ns of reset, so that the far plates start from VDDA, and the evaluation lasts 35.7 ns, which holds the calibration mode's window at every corner. The integration window T runs from the CLK edge to the point where the common mode of xp and xn reaches VDDA/2. The deck then freezes the circuit at 25, 50 and 75 % of that window. At each point the four internal nodes and the two far plates are held at their transient common-mode voltages through 1 MH chokes, which fix the operating point but open above a few hertz, and a .noise analysis refers the noise at v(xp, xn) to the input. The far plates are held because in the conversion mode only an off gate and the small hold device join them to the cell. The input density is weighted by the window, sinc^2(pi f T), and integrated from 1 kHz to 100 GHz. The figure is the square root of the mean of the three variances. The inputs are ideal sources, so no source noise is counted, and the deck uses the Sparse solver because KLU breaks .noise.

A frozen point must stand for the window, or the mode gets an error line and no figure. The deck solves each point's operating point first and requires the tail to lie within 5 mV of its transient value (a sound point is within 0.1 mV), and it requires each point's variance to be a positive number below (1 mV)^2. A node left floating in the operating point once gave 3.3e9 V^2. Both checks were seen to fire in scratch copies with the limits drawn in to 0.01 mV and 1.5e-8 V^2.

Treat the figure as an estimate. It ignores the noise added during regeneration after the window, and it depends on where the window is taken to end. Moving the end to 0.6 or 0.4 VDDA gave 161 and 141 uV at tt in the conversion mode, against 153 uV at VDDA/2. Anything that injects noise straight into xp or xn weighs heavily at the 25 % point, where the latch NMOS barely conducts and the gain from the input to xp is small.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| ngspice stopped with "timestep too small" at a clock breakpoint (trouble with node vsys#branch) | The failure followed the tstep value (10 ps and 20 ps failed, 50 ps passed) and came at a pulse breakpoint with a step of 2.5e-23 s, which points to the minimum step derived from a small default maximum step | Every tran gives an explicit maximum step (50 ps in the delay deck, 0.5 ns in the noise deck, 1 ns in the offset testbench) |
| A static VDDA current of 18 uA after every decision | Trapezoidal integration rang on nodes that sat at the rails. No device carried the current, and it vanished with Gear integration | Every deck sets `.option method=gear` |
| Decision delay read 73 ns at ff_hot | The operating point is solved with CLK high, so the first decision resolved from the balanced latch, and counting Q crossings from the start then skipped one | The clock now starts in reset, the first decision is not timed, and each decision is timed from its own clock edge |
| The first .noise estimate read 12.8 mV | With CLK high the DC solution is the balanced latch with the input pair in deep triode (5 mV across it), which says nothing about the integration phase | Internal nodes are held at frozen points of the transient through chokes |
| An early estimate read 1.08 mV at ff_hot | The first frozen point held xp and xn 0.08 V above VDDA because of the clock kick, where the estimate is not valid | Fixed with the clock kick below |
| Internal nodes reached 2.23 V at ff_hot (limit 1.95 V) | At reset the losing side rose fast and coupled the held side above VDDA through the gate of the latch NMOS. At the start of evaluation the input pair's channel charge (about 10 fC) was drawn from dp and dn | Equalizing switches, minimum precharge switches, and MIM capacitors on all four nodes. Now 1.938 V at ff_hot |
| Delay at ss_cold grew to 8.2 ns | The added capacitance with the first tail (1 / 0.5, 55 uA) | Tail widened to 2 / 0.5, 5.4 ns |
| No noise data, and vectors lost between analyses | A `save` list left .noise nothing to save, and vectors made in one plot are not seen after the next analysis | The noise deck saves all, and values that cross analyses are kept in control variables |
| The staircase function took the upper branch at k = nsteps | In a `.func` body `k < nsteps` came out true at equality | The comparison is made against nsteps - 0.5 |
| A measure named `sign` failed | It clashes with the ngspice function of that name | Renamed `polarity` |
| The conversion mode's delay read 2.69 ns at tt, 5.36 ns at ss_cold and 2.61 ns at ff_hot, and Q rose before either input of the SR latch did | With a 1 ns maximum step the solver stepped across the flip of the NOR latch and landed in its other state early. With 0.2, 0.1, 0.05 and 0.03 ns the delay read 4.41, 4.47, 4.49 and 4.49 ns at tt, and 0.02 ns stops at a clock edge | comparator_delay steps at most 50 ps. The old design reads 4.49, 6.34 and 3.56 ns and still meets 10 ns at ss_cold. The energy moved from 0.73 to 0.77 pJ at tt |
| A transmission gate of standard devices left the far plate behind dp at ss_cold | The NMOS and the PMOS are both nearly off from 0.8 to 1.1 V at VDDA = 1.71 V and -40 C (373 kohm at 0.9 V for 1 um) | Low-Vt devices in both halves, at most 26 kohm um |
| With low-Vt gates 2 / 0.15 and 2 / 0.35, the conversion mode's energy rose 11.5 % at ff_hot (0.946 against 0.848 pJ) | The low-Vt PMOS at 0.35 leaks 400 nA per um at ff_hot from the held far plate into dp while dp is low | PMOS 0.5 long (64 nA per um) and both halves 1 um wide, +2.3 % |
| The offset of the five seeds moved by up to 0.4 mV in the conversion mode although the mode's nominal figures hardly moved | The new devices stood ahead of the latch in the cell, so the latch and the switches after them drew other mismatch values | The calibration devices stand at the end of the cell, and the five offsets are again those of the old design |
| Switched MIM on xp and xn made both modes noisier (calibration 136 uV at ss_cold, conversion 224 uV at ff_hot) | The gates' channel noise enters at xp and xn, where the 25 % point refers it to the input with little gain, and in the conversion mode the off gates' leakage noise does the same | No capacitance is switched to xp and xn |

## Attempts at the noise target

The first cut missed the noise target of 0.2 mV rms in the architecture (Blocks). Each attempt below was made on a scratch copy of the cell with comparator_noise.sp (noise) and comparator_delay.sp (delay and highest node).

| Attempt | Change | Noise | Other effect |
|---|---|---|---|
| First cut | No added capacitance, precharge 1 / 0.15, tail 1 / 0.5 | 237 uV tt, 185 uV ss_cold | Delay 2.2 ns tt, highest node 2.23 V ff_hot |
| 1 | Precharge 0.42 / 0.15, equalizers, 40 fF MIM on dp and dn | 164 uV tt, 221 uV ff_hot | Highest node 2.01 V ff_hot |
| 2 | 20 fF MIM on xp and xn, xp-xn equalizer 0.42 | 149 uV tt, 182 uV ff_hot, 120 uV ss_cold | Delay 7.1 ns ss_cold, highest node 1.959 V ff_hot |
| 3 | 53 fF on dp and dn | 143 uV tt | Delay 8.2 ns ss_cold, highest node 1.945 V ff_hot |
| 4 | Tail 2 / 0.5 and dp-dn equalizer 0.42, kept | 153 uV tt, 186 uV ff_hot, 122 uV ss_cold | Delay 5.4 ns ss_cold, highest node 1.938 V ff_hot |

The kept design meets 0.2 mV at all three corners by this estimate. The delays and highest nodes in this table were read with a 1 ns maximum step, which put the decision about 1 ns early (Design failures).

## Attempts at the calibration mode's noise

The target was a calibration noise of at most about half of the conversion mode's at every corner (76, 61 and 93 uV at tt, ss_cold and ff_hot), within 20 ns for 0.3 mV at ss_cold. Each attempt was made on a scratch copy of the cell with the benches of commit bcff8f5.

| Attempt | Change | Calibration noise | Calibration delay at ss_cold | Other effect |
|---|---|---|---|---|
| 1 | Low-Vt gates N 2 / 0.15, P 2 / 0.35, 212 fF on dp and dn | 107.8 uV tt | 16.8 ns | Conversion energy +11.5 % at ff_hot |
| 2 | As 1 with the PMOS 0.5 long | 107.9 uV tt, 92.1 uV ss_cold, 129.2 uV ff_hot | 16.9 ns | Conversion delay +1.3 to +1.8 %, energy +1.7 to +3.2 % |
| 3 | As 2 with 270 fF on dp and dn | 105.4 uV tt, 88.8 uV ss_cold, 125.1 uV ff_hot | 19.7 ns, 24.3 ns at 1 uV | Reset 33 ns at ss_cold |
| 4 | As 2 with 80 fF switched to xp and xn through 1 / 0.15 and 1 / 0.5 gates | 131.5 uV tt, 136.2 uV ss_cold, 143.0 uV ff_hot | 20.3 ns | Conversion noise 224 uV at ff_hot |
| 5 | Tail 1 / 1 in place of 2 / 0.5 (about 2.4 times less current) with 53 fF on dp and dn | 113.9 uV tt, 95.6 uV ss_cold | 20.3 ns | Worse than attempt 3 at the same delay |
| 6 | Tail 1 / 1 with no added capacitance, read from the conversion mode of that copy | 134.4 uV tt, window 10.4 ns | | Pair flicker 6.6e-9 against 7.9e-9 V^2 |
| 7, kept | Gates N 1 / 0.15 and P 1 / 0.5, 212 fF | 109.6 uV tt, 92.2 uV ss_cold, 131.3 uV ff_hot | 16.8 ns, 20.9 ns at 1 uV | Conversion within 2.3 % |

Attempt 3 gains 3 % for 2.8 ns of delay and lands at the 20 ns aim, so the kept design stays with four units. A lower tail current lowers the pair's flicker noise somewhat (attempt 6), but at a fixed decision time the lost gm costs more thermal noise than the flicker saves (attempts 3 and 5). The target is missed by the pair's flicker noise (Calibration mode).

## Open items

- The highest internal node is 1.935 V at ff_hot, only 15 mV below the 1.95 V device budget. A larger dp capacitor buys margin at the cost of delay at ss_cold.
- The offset testbench still steps at most 1 ns, the step that misplaced the flip of the SR latch in the delay bench. Its decisions are sampled 34.7 ns after the clock edge, long after the latch has settled, but it was not rerun with a smaller step.
- In the calibration mode a 1 uV decision takes 20.9 ns at ss_cold. The controller's timing (Flow, Timing) allows COMP 25 ns from the falling edge.
- For an input of 1 uV the decision stays balanced long enough at ff_hot that both SR latch inputs are high together for 1.2 ns, so Q can glitch during that evaluation. In that run Q resolved within 4 ns of the clock edge, and at 0.3 mV the two inputs never overlapped.
- With alternating inputs of +/-1 uV the decisions at tt and ff_hot came out opposite to the input sign, so a systematic offset or memory of that order exists. It is far below the noise. This and the item above were read in the conversion mode with a 1 ns maximum step and were not run again. In the calibration mode all four 1 uV decisions came out with the input's sign at every corner (wrong_1uv_cal = 0).
- Kickback was measured through 1 kohm only. In the macro the top nodes have no resistive path, so the kick is not drained during the evaluation. This was not simulated.
