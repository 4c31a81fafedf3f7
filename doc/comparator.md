# Comparator

The comparator is a StrongARM latch with an NMOS input pair, followed by two skewed inverters and a NOR set-reset latch that holds the decision through the reset phase. It is one hand-written subcircuit, `comparator`, in cells/comparator.sp, and it runs entirely on VDDA.

While CLK is low, six minimum PMOS switches precharge the four internal nodes to VDDA and equalize each pair (dp with dn, xp with xn). When CLK rises, the tail switch turns on and the input pair discharges dp and dn at a rate set by its input. Once dp and dn have fallen by about one threshold, the cross-coupled NMOS pair starts to discharge xp and xn, and the PMOS pair then completes the regeneration. The side whose input is higher pulls its output node (xp for INP) to VSS. Its inverter sets the NOR latch, so Q goes high when INP > INN. Both outputs return to VDDA during reset, so both latch inputs are low and Q holds.

An NMOS input pair was chosen from headroom. At ss_cold the input device has a threshold of 0.71 V and sees 0.75 V of gate-source voltage at 0.8 V common mode, which leaves it in moderate inversion. The kit's PMOS has a threshold near 0.95 V at tt and higher at ss_cold, so a PMOS pair would have only 0.91 V of source-gate voltage at VDDA = 1.71 V and would be nearly off. The NMOS pair also has the smaller Pelgrom constant (3.36 mV um per device against 5.86 mV um).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| INP, INN | in | common mode 0.8 V | Inputs (gates of the 12/0.5 pair), fed by the two DAC top nodes |
| CLK | in | 0 to VDDD | High evaluates, low resets. A local inverter pair rebuffers it on VDDA, so it loads the driving gate with about 2 fF |
| Q | out | 0 to VDDA | High when INP > INN. Held by the SR latch from the decision until the next evaluation |
| VDDA | supply | 1.71 to 1.89 V | Every device, including the clock buffer and the SR latch |
| VSS | ground | | Bulk of every NMOS |

## Timing

| Quantity | Value | Condition |
|---|---|---|
| CLK rise to Q at VDDA/2, 0.3 mV input | 2.7 ns at tt, 5.4 ns at ss_cold, 2.6 ns at ff_hot | Target 10 ns at ss_cold (architecture, Blocks) |
| Reset to within 10 mV of VDDA on every internal node | 6.2 ns at ss_cold | Give CLK at least 10 ns low between decisions |
| Q after CLK falls | unchanged | Q may change only during the next evaluation |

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

The hand noise figure is 2kT(2ID/gm)/Q for about 130 fC integrated a side, or 0.09 mV rms. The .noise estimate below comes out higher (0.15 mV at tt), since it includes the latch devices and uses the kit's noise model in place of a channel noise factor of 1.

## Results

All figures are from the schematic. Each was made with `signoff sim CONFIG BENCH --corner CORNER`, where CONFIG is signoff/ginkgo.toml for the comparator testbench and benches/blocks/blocks.toml for comparator_delay and comparator_noise.

| Figure | Value | Bench, corner, samples |
|---|---|---|
| Offset, five seeds | -2.55, 2.35, 0.75, 0.55, 3.65 mV | comparator, tt, `--samples 5` |
| Offset sigma | 2.56 mV (mean 0.20 mV, range -5.40 to 6.15 mV) | comparator, tt, `--samples 30` |
| Decision delay, 0.3 mV | 2.69 ns | comparator_delay, tt |
| Decision delay, 0.3 mV | 5.36 ns | comparator_delay, ss_cold |
| Decision delay, 0.3 mV | 2.61 ns | comparator_delay, ff_hot |
| Energy per decision, reset included | 0.73 pJ (7.3 uW at 10 decisions and 1 MS/s) | comparator_delay, tt |
| Energy per decision | 0.69 pJ at ss_cold, 0.81 pJ at ff_hot | comparator_delay |
| Input noise, estimate from .noise | 153 uV rms | comparator_noise, tt |
| Input noise, estimate from .noise | 122 uV at ss_cold, 186 uV at ff_hot | comparator_noise |
| Highest internal node | 1.834 V at tt, 1.938 V at ff_hot | comparator_delay |
| Kickback on 1 kohm and 2.2 pF, peak | 0.91 mV differential, 3.95 mV common mode | comparator_delay, tt |

The specification's limit on offset sigma is 6 mV and the design target in the architecture (Blocks) is 3 mV. The offset sigma was run at tt only. The 30-seed rows at ss_cold and ff_hot were not run. The delay bench was also run once at two supply crossings (VDDA set with `--at vdd`, VDDD left at the corner): ff_hot at VDDA = 1.71 V gave 2.82 ns and a highest node of 1.755 V, and ss_cold at VDDA = 1.89 V gave 5.12 ns and 1.918 V.

## Offset testbench

benches/comparator.sp feeds each input from a staircase source through 1 kohm with 2.2 pF to VSS, which stands for a DAC top node. The clock comes from a sky130_fd_sc_hd__nor2_1 driven by a pulse with 150 ps edges, and Q drives a sky130_fd_sc_hd__buf_2 on VDDD. Each step of the staircase starts in the middle of a reset half, so every step gets exactly one decision after 34 ns of settling.

The deck asks for mismatch (`.param mc_mm_switch=1`), so it runs only as samples of the offset_sigma row. One run makes two transients, and the mismatch draw is kept across them:

1. A coarse pass steps from -32 mV to +32 mV and back in 2 mV steps.
2. A fine pass steps in 0.1 mV through 3 mV around each coarse flip, one ramp up and one down.

A flip point is taken halfway between the last step with the old decision and the first step with the new one. The figure offset_mv is the mean of the up and down flip points of the fine pass. It is the differential input V(INP) - V(INN) at which Q changes, so a positive offset means that INP must exceed INN by that amount before Q goes high.

The deck prints no figure when a flip is missing from either pass, and then prints an error line instead, so a failed search voids the sample. This was checked with a 40 mV input offset, which failed both samples. The sign was checked in a scratch copy that adds +5 mV to INP: seeds 1 and 2 moved from -2.55 and 2.35 mV to -7.55 and -2.65 mV, exactly 5 mV down. One run takes about 5.5 s of CPU time, so the row costs about 8 minutes of CPU at three corners and 30 seeds.

In 27 of the 30 tt samples the up and down flips fell on the same 0.1 mV step, and in the other three they differed by one step (0.1 mV). Hysteresis is therefore below the resolution of the bench.

## Noise estimate

ngspice has no periodic noise analysis, so benches/blocks/comparator_noise.sp gives an estimate. It first runs a transient with both inputs at VCM and takes the integration window T from the CLK edge to the point where the common mode of xp and xn reaches VDDA/2. It then freezes the circuit at 25, 50 and 75 % of that window. At each point the four internal nodes are held at their transient common-mode voltages through 1 MH chokes, which fix the operating point but open above a few hertz, and a .noise analysis refers the noise at v(xp, xn) to the input. The input density is weighted by the window, sinc^2(pi f T), and integrated from 1 kHz to 100 GHz. The figure is the square root of the mean of the three variances. The inputs are ideal sources, so no source noise is counted, and the deck uses the Sparse solver because KLU breaks .noise.

Treat the figure as an estimate. It ignores the noise added during regeneration after the window, and it depends on where the window is taken to end. Moving the end to 0.6 or 0.4 VDDA gave 161 and 141 uV at tt, against 153 uV at VDDA/2.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| ngspice stopped with "timestep too small" at a clock breakpoint (trouble with node vsys#branch) | The failure followed the tstep value (10 ps and 20 ps failed, 50 ps passed) and came at a pulse breakpoint with a step of 2.5e-23 s, which points to the minimum step derived from a small default maximum step | Every tran gives an explicit maximum step (1 ns, 0.5 ns in the noise deck) |
| A static VDDA current of 18 uA after every decision | Trapezoidal integration rang on nodes that sat at the rails. No device carried the current, and it vanished with Gear integration | Every deck sets `.option method=gear` |
| Decision delay read 73 ns at ff_hot | The operating point is solved with CLK high, so the first decision resolved from the balanced latch, and counting Q crossings from the start then skipped one | The clock now starts in reset, the first decision is not timed, and each decision is timed from its own clock edge |
| The first .noise estimate read 12.8 mV | With CLK high the DC solution is the balanced latch with the input pair in deep triode (5 mV across it), which says nothing about the integration phase | Internal nodes are held at frozen points of the transient through chokes |
| An early estimate read 1.08 mV at ff_hot | The first frozen point held xp and xn 0.08 V above VDDA because of the clock kick, where the estimate is not valid | Fixed with the clock kick below |
| Internal nodes reached 2.23 V at ff_hot (limit 1.95 V) | At reset the losing side rose fast and coupled the held side above VDDA through the gate of the latch NMOS. At the start of evaluation the input pair's channel charge (about 10 fC) was drawn from dp and dn | Equalizing switches, minimum precharge switches, and MIM capacitors on all four nodes. Now 1.938 V at ff_hot |
| Delay at ss_cold grew to 8.2 ns | The added capacitance with the first tail (1 / 0.5, 55 uA) | Tail widened to 2 / 0.5, 5.4 ns |
| No noise data, and vectors lost between analyses | A `save` list left .noise nothing to save, and vectors made in one plot are not seen after the next analysis | The noise deck saves all, and values that cross analyses are kept in control variables |
| The staircase function took the upper branch at k = nsteps | In a `.func` body `k < nsteps` came out true at equality | The comparison is made against nsteps - 0.5 |
| A measure named `sign` failed | It clashes with the ngspice function of that name | Renamed `polarity` |

## Attempts at the noise target

The first cut missed the noise target of 0.2 mV rms in the architecture (Blocks). Each attempt below was made on a scratch copy of the cell with comparator_noise.sp (noise) and comparator_delay.sp (delay and highest node).

| Attempt | Change | Noise | Other effect |
|---|---|---|---|
| First cut | No added capacitance, precharge 1 / 0.15, tail 1 / 0.5 | 237 uV tt, 185 uV ss_cold | Delay 2.2 ns tt, highest node 2.23 V ff_hot |
| 1 | Precharge 0.42 / 0.15, equalizers, 40 fF MIM on dp and dn | 164 uV tt, 221 uV ff_hot | Highest node 2.01 V ff_hot |
| 2 | 20 fF MIM on xp and xn, xp-xn equalizer 0.42 | 149 uV tt, 182 uV ff_hot, 120 uV ss_cold | Delay 7.1 ns ss_cold, highest node 1.959 V ff_hot |
| 3 | 53 fF on dp and dn | 143 uV tt | Delay 8.2 ns ss_cold, highest node 1.945 V ff_hot |
| 4 | Tail 2 / 0.5 and dp-dn equalizer 0.42, kept | 153 uV tt, 186 uV ff_hot, 122 uV ss_cold | Delay 5.4 ns ss_cold, highest node 1.938 V ff_hot |

The kept design meets 0.2 mV at all three corners by this estimate.

## Open items

- The highest internal node is 1.938 V at ff_hot, only 12 mV below the 1.95 V device budget. A larger dp capacitor buys margin at the cost of delay at ss_cold.
- For an input of 1 uV the decision stays balanced long enough at ff_hot that both SR latch inputs are high together for 1.2 ns, so Q can glitch during that evaluation. In that run Q resolved within 4 ns of the clock edge, and at 0.3 mV the two inputs never overlapped.
- With alternating inputs of +/-1 uV the decisions at tt and ff_hot came out opposite to the input sign, so a systematic offset or memory of that order exists. It is far below the noise.
- Kickback was measured through 1 kohm only. In the macro the top nodes have no resistive path, so the kick is not drained during the evaluation. This was not simulated.
