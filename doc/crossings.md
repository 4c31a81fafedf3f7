# Corner crossings

The three corners of the sign-off tie slow devices to a cold die, a low supply and high passives (ss_cold), and fast devices to a hot die, a high supply and low passives (ff_hot). The specification's ranges also allow the crossings between them. Each block's shortest testbench was run once at each crossing with `signoff sim` on benches/blocks/crossings.toml, and this note gives the figures. These runs are made outside CI, which runs only signoff/ginkgo.toml. Every figure is from the schematic.

## Corners

| Corner | Devices | VDDA and VDDD | Temperature | Resistors and capacitors | Crossing |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | none, for reference |
| ss_cold_typical | ss | 1.71 V | -40 C | typical | slow and cold |
| ff_hot_low | ff | 1.71 V | 85 C | typical | fast and hot at low supply |
| ss_rc_low_cold | ss | 1.71 V | -40 C | low | slow devices against low passives |
| ss_rc_low_hot | ss | 1.71 V | 85 C | low | slow devices against low passives |
| ff_rc_high_low | ff | 1.71 V | 85 C | high | fast devices against high passives, for settling and leakage |
| ff_rc_high_high | ff | 1.89 V | 85 C | high | fast devices against high passives, for device voltage |
| ss_rc_high_hot | ss | 1.71 V | 85 C | high | slow and hot |

VREF is 1.6 V and VCM is 0.8 V at every corner. The kit takes resistors and capacitors both low or both high.

The passives crossings take the supply and temperature that are worst for each block. Slow devices were run at both ends of the temperature range, because near threshold they need not be slowest when cold. Fast devices were run hot, at 1.71 V for settling and leakage and at 1.89 V for device voltage and the clock kick. Several blocks came out slower at 85 C than at -40 C with slow devices, so the slow corner of the sign-off was also run hot (ss_rc_high_hot).

| Block | Figure at risk | Slow devices, low passives | Fast devices, high passives |
|---|---|---|---|
| Bootstrapped switch | tracking lag, device voltage | hot (0.955 ns against 0.798 ns cold) | 1.89 V for device voltage |
| Driver | settling | hot and cold equal (10.41 and 10.40 ns) | 1.89 V (8.97 ns against 8.78 ns) |
| Compensation switch | plate settling, leakage out of MID | cold (5.32 ns for one unit against 1.15 ns hot) | 1.71 V (73.7 pA against 12.3 pA) |
| Reset switches | settling, drift | hot (20.35 ns against 19.81 ns cold) | 1.71 V (17.46 ns against 12.80 ns) |
| Comparator | decision delay, highest node | cold (4.17 ns against 3.79 ns hot) | 1.89 V for the highest node |
| DAC | bit weights | equal, the bench holds only capacitors | equal |

## Running a crossing

You run one bench at one corner with

    signoff sim -j 1 benches/blocks/crossings.toml BENCH --corner CORNER

The benches are cdac, driver, ccswitch, topreset, comparator_delay, comparator_noise, bootstrap and comparator. A run takes 1 to 5 s. The .spiceinit that signoff writes sets one thread for ngspice.

The offset testbench asks for mismatch, so signoff runs it only as samples. A plain run stops with "the deck of bench comparator asks for statistical models, which only a row's samples = N turns on". It was run with five fixed seeds instead, which takes about 13 s on two cores:

    signoff sim -j 2 benches/blocks/crossings.toml comparator --corner CORNER --samples 5

The reset and compensation testbenches were mended and run again after the MID and LOW switches to VREF became high-threshold PMOS and the switches to VSS got their slow turn-on (Mended testbenches), and their figures below are from those runs. The other blocks were run with the cells as they stood before. The DAC had no estimated wire loads then, which moves the bridge error of the DAC testbench at tt from +2.54 LSB to +2.70 LSB.

## Results

No block missed a target at any crossing. In the first runs the reset and compensation testbenches failed at -40 C with slow devices, and the VREF reset switches leaked 11 nA with fast devices at 85 C and 1.71 V. Both testbenches now run at every corner (Mended testbenches), and the high-threshold VREF switches leak about 1 pA there (Leakage of the VREF reset switches).

### Bootstrapped switch

The targets are a tracking lag of 2 ns and 1.95 V on any device (Switches and drivers, Bootstrapped switch).

| Corner | track_tau_ns | max_device_v (V) | boost_0v0 (V) | Command |
|---|---|---|---|---|
| tt | 0.706 | 1.833 | 1.610 | `signoff sim -j 1 benches/blocks/crossings.toml bootstrap --corner tt` |
| ss_cold_typical | 0.918 | 1.764 | 1.534 | `signoff sim -j 1 benches/blocks/crossings.toml bootstrap --corner ss_cold_typical` |
| ff_hot_low | 0.805 | 1.771 | 1.515 | `signoff sim -j 1 benches/blocks/crossings.toml bootstrap --corner ff_hot_low` |
| ss_rc_low_cold | 0.798 | 1.765 | 1.534 | `signoff sim -j 1 benches/blocks/crossings.toml bootstrap --corner ss_rc_low_cold` |
| ss_rc_low_hot | 0.955 | 1.768 | 1.531 | `signoff sim -j 1 benches/blocks/crossings.toml bootstrap --corner ss_rc_low_hot` |
| ff_rc_high_low | 0.920 | 1.770 | 1.515 | `signoff sim -j 1 benches/blocks/crossings.toml bootstrap --corner ff_rc_high_low` |
| ff_rc_high_high | 0.713 | 1.915 | 1.682 | `signoff sim -j 1 benches/blocks/crossings.toml bootstrap --corner ff_rc_high_high` |
| ss_rc_high_hot | 1.259 | 1.766 | 1.531 | `signoff sim -j 1 benches/blocks/crossings.toml bootstrap --corner ss_rc_high_hot` |

The largest lag is 1.259 ns at ss_rc_high_hot, against 1.05 ns at ss_cold in the sign-off. The highest device voltage stays at 1.915 V, the ff_hot figure, because high passives do not raise the boost.

### Driver

The target is settling to 0.05 LSB within 25 ns (Switches and drivers, Driver). `off_low_na` is the current into an off output held at 0 V.

| Corner | settle_ns | off_low_na | Command |
|---|---|---|---|
| tt | 9.50 | 0.042 | `signoff sim -j 1 benches/blocks/crossings.toml driver --corner tt` |
| ss_cold_typical | 11.86 | 0.003 | `signoff sim -j 1 benches/blocks/crossings.toml driver --corner ss_cold_typical` |
| ff_hot_low | 7.94 | 0.412 | `signoff sim -j 1 benches/blocks/crossings.toml driver --corner ff_hot_low` |
| ss_rc_low_cold | 10.40 | 0.003 | `signoff sim -j 1 benches/blocks/crossings.toml driver --corner ss_rc_low_cold` |
| ss_rc_low_hot | 10.41 | 0.056 | `signoff sim -j 1 benches/blocks/crossings.toml driver --corner ss_rc_low_hot` |
| ff_rc_high_low | 8.78 | 0.412 | `signoff sim -j 1 benches/blocks/crossings.toml driver --corner ff_rc_high_low` |
| ff_rc_high_high | 8.97 | 0.050 | `signoff sim -j 1 benches/blocks/crossings.toml driver --corner ff_rc_high_high` |
| ss_rc_high_hot | 12.15 | 0.056 | `signoff sim -j 1 benches/blocks/crossings.toml driver --corner ss_rc_high_hot` |

With fast devices the off current is eight times larger at 1.71 V than at 1.89 V, most likely for the same reason as the reset switch leakage below. An off driver only ever faces a plate that the sampling switch is driving, so 0.4 nA does no harm.

### Compensation switch

The design note gives no hard target. A plate has about 35 ns to settle (Switches and drivers, Design failures). `link_settle_unit_ns` is one unit on its own switch. `link_settle_bit_ns` is a bit of 16 units on one `ccswitch` with `units=16`, which is how the converter builds its largest bit. `leak_on_1v54_pa` is the leakage out of MID at 1.54 V with one unit on. `repeat_error_pct` compares the charge that the `units=16` switch and 16 separate unit switches draw from MID while their plates link, and must stay within 0.1 %.

| Corner | link_settle_unit_ns | link_settle_bit_ns | residue_ff_0v8 (fF) | leak_on_1v54_pa | repeat_error_pct | Command |
|---|---|---|---|---|---|---|
| tt | 0.66 | 0.78 | 2.15 | 0.201 | 1.0e-07 | `signoff sim -j 1 benches/blocks/crossings.toml ccswitch --corner tt` |
| ss_cold_typical | 6.39 | 6.53 | 1.92 | 0.00157 | 7.9e-08 | `signoff sim -j 1 benches/blocks/crossings.toml ccswitch --corner ss_cold_typical` |
| ff_hot_low | 0.52 | 0.64 | 2.18 | 73.7 | 8.6e-08 | `signoff sim -j 1 benches/blocks/crossings.toml ccswitch --corner ff_hot_low` |
| ss_rc_low_cold | 5.32 | 5.46 | 1.92 | 0.00157 | 9.1e-08 | `signoff sim -j 1 benches/blocks/crossings.toml ccswitch --corner ss_rc_low_cold` |
| ss_rc_low_hot | 1.15 | 1.31 | 2.18 | 2.68 | 8.0e-08 | `signoff sim -j 1 benches/blocks/crossings.toml ccswitch --corner ss_rc_low_hot` |
| ff_rc_high_low | 0.61 | 0.72 | 2.18 | 73.7 | 8.9e-08 | `signoff sim -j 1 benches/blocks/crossings.toml ccswitch --corner ff_rc_high_low` |
| ff_rc_high_high | 0.39 | 0.49 | 2.23 | 12.3 | 1.1e-07 | `signoff sim -j 1 benches/blocks/crossings.toml ccswitch --corner ff_rc_high_high` |
| ss_rc_high_hot | 1.59 | 1.74 | 2.19 | 2.68 | 7.4e-08 | `signoff sim -j 1 benches/blocks/crossings.toml ccswitch --corner ss_rc_high_hot` |

The plates settle slowest at -40 C with slow devices, in 6.53 ns for a bit at ss_cold_typical, well inside 35 ns. A bit on its `units=16` switch settles within 0.2 ns of a single unit at every corner, because every device of the switch grows with its load. The two forms of the bit draw the same charge to about 1e-7 %, so ngspice applies the `m` of the kit devices as it would 16 separate devices.

The on-state leakage is 73.7 pA a unit at 1.71 V with fast devices, through the PMOS of the link gate, whose gate sits only 0.17 V above MID. With all 31 units on and MID at 1.54 V that is 2.3 nA, or about 0.06 LSB over a conversion by the estimate in Leakage of the VREF reset switches.

### Reset switches

The targets are settling to 0.05 LSB within 30 ns and a TOP drift of 150 uV over 1 us (Switches and drivers, Reset switches). Every settling figure runs from the edge at the input of the reset buffer and starts its node at the far end of the range. `mid_vss_turn_on_ns` is the turn-on of the MID to VSS switch, from the RMLO edge (half VDDD at the buffer output) to MID within 0.05 LSB of VSS, from 1.54 V. `mid_vss_gate_ns` runs from the same edge to the gate of that switch at 90 % of VDDA.

| Corner | settle_top_ns | settle_mid_vcm_ns | settle_mid_vss_ns | settle_mid_vref_ns | settle_low_vss_ns | settle_low_vref_ns | mid_vss_turn_on_ns | mid_vss_gate_ns | Command |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.02 | 11.87 | 11.35 | 10.38 | 10.78 | 9.79 | 11.04 | 1.78 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner tt` |
| ss_cold_typical | 7.13 | 22.28 | 10.95 | 12.54 | 10.49 | 11.90 | 10.51 | 2.14 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner ss_cold_typical` |
| ff_hot_low | 5.15 | 15.66 | 13.17 | 9.44 | 12.49 | 8.89 | 12.85 | 1.86 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner ff_hot_low` |
| ss_rc_low_cold | 6.47 | 19.81 | 9.93 | 11.19 | 9.52 | 10.61 | 9.49 | 2.14 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner ss_rc_low_cold` |
| ss_rc_low_hot | 6.46 | 20.35 | 14.12 | 9.92 | 13.40 | 9.35 | 13.72 | 2.50 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner ss_rc_low_hot` |
| ff_rc_high_low | 5.68 | 17.46 | 14.57 | 10.54 | 13.83 | 9.93 | 14.26 | 1.86 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner ff_rc_high_low` |
| ff_rc_high_high | 3.51 | 10.26 | 12.80 | 10.73 | 12.10 | 10.10 | 12.52 | 1.53 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner ff_rc_high_high` |
| ss_rc_high_hot | 7.87 | 25.56 | 17.30 | 12.41 | 16.42 | 11.70 | 16.90 | 2.48 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner ss_rc_high_hot` |

MID to VCM is the slowest node at every corner but ff_rc_high_high, where MID to VSS is slowest. The worst case is 25.56 ns at ss_rc_high_hot, which leaves 4.4 ns of the 30 ns target. The switches to VSS are slowest when slow devices are hot. MID reaches VSS 16.90 ns after the RMLO edge at ss_rc_high_hot against 10.51 ns at ss_cold_typical, while the slowed gate takes only 0.34 ns longer (2.48 ns against 2.14 ns), so most of the difference is the weaker 2/0.3 um NMOS at 85 C.

The leakage figures below are the channel current of each switch to VREF with its node held at one end of its range, in pA and positive into the node. The testbench holds the other node at VREF and subtracts a case with both nodes at VREF, which removes the current that flows from the n-well into VREF (4.5 pA at ff_hot). The run resolves about 0.0001 pA, so smaller figures are given as < 0.001. `top_drift_uv` is the larger drift of a floating TOP at 0.05 V or 1.55 V over 1 us. `mid_charge_low_fc` is the charge that reaches a floating MID at 0.06 V in 1 us through every device of the cell, taken as its voltage change on 1.2 pF.

| Corner | top_drift_uv | mid_charge_low_fc | leak_mid_0v06_pa | leak_mid_1v54_pa | leak_low_m0v08_pa | leak_low_1v68_pa | top_on_ohm | Command |
|---|---|---|---|---|---|---|---|---|
| tt | 0.956 | 0.00045 | < 0.001 | < 0.001 | < 0.001 | < 0.001 | 126 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner tt` |
| ss_cold_typical | 0.00069 | 0.00010 | < 0.001 | < 0.001 | < 0.001 | < 0.001 | 187 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner ss_cold_typical` |
| ff_hot_low | 59.7 | 0.0124 | 1.04 | 0.123 | 1.18 | -1.58 | 171 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner ff_hot_low` |
| ss_rc_low_cold | 0.00079 | 0.00011 | < 0.001 | < 0.001 | < 0.001 | < 0.001 | 187 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner ss_rc_low_cold` |
| ss_rc_low_hot | 15.0 | 0.0026 | 0.013 | 0.002 | 0.015 | -0.036 | 229 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner ss_rc_low_hot` |
| ff_rc_high_low | 53.3 | 0.0111 | 1.04 | 0.123 | 1.18 | -1.58 | 171 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner ff_rc_high_low` |
| ff_rc_high_high | 53.3 | 0.0106 | 0.004 | < 0.001 | 0.005 | -0.006 | 108 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner ff_rc_high_high` |
| ss_rc_high_hot | 11.9 | 0.0020 | 0.013 | 0.002 | 0.015 | -0.036 | 229 | `signoff sim -j 1 benches/blocks/crossings.toml topreset --corner ss_rc_high_hot` |

The largest TOP drift at a crossing is 59.7 uV at ff_hot_low, and 67.4 uV at ff_hot of the sign-off, both inside 150 uV. LOW at 1.68 V sits above VREF, so its switch leaks out of the node.

### Comparator

The targets are a decision within 10 ns for 0.3 mV and no internal node above 1.95 V (Comparator, Timing).

| Corner | delay_ns | peak_v (V) | energy_pj | Command |
|---|---|---|---|---|
| tt | 2.69 | 1.834 | 0.73 | `signoff sim -j 1 benches/blocks/crossings.toml comparator_delay --corner tt` |
| ss_cold_typical | 4.56 | 1.739 | 0.63 | `signoff sim -j 1 benches/blocks/crossings.toml comparator_delay --corner ss_cold_typical` |
| ff_hot_low | 3.01 | 1.748 | 0.70 | `signoff sim -j 1 benches/blocks/crossings.toml comparator_delay --corner ff_hot_low` |
| ss_rc_low_cold | 4.17 | 1.743 | 0.58 | `signoff sim -j 1 benches/blocks/crossings.toml comparator_delay --corner ss_rc_low_cold` |
| ss_rc_low_hot | 3.79 | 1.746 | 0.62 | `signoff sim -j 1 benches/blocks/crossings.toml comparator_delay --corner ss_rc_low_hot` |
| ff_rc_high_low | 3.39 | 1.743 | 0.76 | `signoff sim -j 1 benches/blocks/crossings.toml comparator_delay --corner ff_rc_high_low` |
| ff_rc_high_high | 2.52 | 1.927 | 0.93 | `signoff sim -j 1 benches/blocks/crossings.toml comparator_delay --corner ff_rc_high_high` |
| ss_rc_high_hot | 4.79 | 1.738 | 0.74 | `signoff sim -j 1 benches/blocks/crossings.toml comparator_delay --corner ss_rc_high_hot` |

The delays in this table were taken with the delay testbench's former maximum step of 1 ns, which stepped across the flip of the output latch (doc/comparator.md, Design failures). With steps of at most 50 ps the same testbench reads 4.5 ns at tt and 6.3 ns at ss_cold for the same circuit. The crossings were not run again with the new step.

Every run made its four decisions with the right sign. The offset limit of the specification is 6 mV of sigma. Five seeds cannot test that limit, but they show that the offset of each seed hardly moves with the corner.

| Corner | Offset of seeds 1 to 5 (mV) | Sigma (mV) | Command |
|---|---|---|---|
| tt | -2.55, 2.35, 0.75, 0.55, 3.65 | 2.33 | `signoff sim -j 2 benches/blocks/crossings.toml comparator --corner tt --samples 5` |
| ss_cold_typical | -2.55, 2.35, 0.75, 0.55, 3.65 | 2.33 | `signoff sim -j 2 benches/blocks/crossings.toml comparator --corner ss_cold_typical --samples 5` |
| ff_hot_low | -2.45, 2.35, 0.75, 0.45, 3.65 | 2.30 | `signoff sim -j 2 benches/blocks/crossings.toml comparator --corner ff_hot_low --samples 5` |
| ss_rc_low_cold | -2.55, 2.35, 0.75, 0.55, 3.65 | 2.33 | `signoff sim -j 2 benches/blocks/crossings.toml comparator --corner ss_rc_low_cold --samples 5` |
| ss_rc_low_hot | -2.55, 2.25, 0.85, 0.45, 3.55 | 2.29 | `signoff sim -j 2 benches/blocks/crossings.toml comparator --corner ss_rc_low_hot --samples 5` |
| ff_rc_high_low | -2.50, 2.25, 0.75, 0.55, 3.65 | 2.30 | `signoff sim -j 2 benches/blocks/crossings.toml comparator --corner ff_rc_high_low --samples 5` |
| ff_rc_high_high | -2.50, 2.35, 0.80, 0.45, 3.60 | 2.30 | `signoff sim -j 2 benches/blocks/crossings.toml comparator --corner ff_rc_high_high --samples 5` |
| ss_rc_high_hot | -2.55, 2.25, 0.75, 0.55, 3.55 | 2.29 | `signoff sim -j 2 benches/blocks/crossings.toml comparator --corner ss_rc_high_hot --samples 5` |

### DAC

The DAC testbench holds only capacitors and ideal sources, so the device corner and the temperature do not enter, and the passives give the same figures as at ss_cold and ff_hot. Its bridge error includes the compensation units tied to MID without switches, so only the change between corners is of interest.

| Corner | bridge_error_lsb | lsb_mv | Command |
|---|---|---|---|
| tt | 2.70 | 1.460 | `signoff sim -j 1 benches/blocks/crossings.toml cdac --corner tt` |
| ss_cold_typical | 2.70 | 1.460 | `signoff sim -j 1 benches/blocks/crossings.toml cdac --corner ss_cold_typical` |
| ff_hot_low | 2.70 | 1.460 | `signoff sim -j 1 benches/blocks/crossings.toml cdac --corner ff_hot_low` |
| ss_rc_low_cold | 3.27 | 1.461 | `signoff sim -j 1 benches/blocks/crossings.toml cdac --corner ss_rc_low_cold` |
| ss_rc_low_hot | 3.27 | 1.461 | `signoff sim -j 1 benches/blocks/crossings.toml cdac --corner ss_rc_low_hot` |
| ff_rc_high_low | 2.13 | 1.459 | `signoff sim -j 1 benches/blocks/crossings.toml cdac --corner ff_rc_high_low` |
| ff_rc_high_high | 2.13 | 1.459 | `signoff sim -j 1 benches/blocks/crossings.toml cdac --corner ff_rc_high_high` |
| ss_rc_high_hot | 2.13 | 1.459 | `signoff sim -j 1 benches/blocks/crossings.toml cdac --corner ss_rc_high_hot` |

Low passives raise the bridge error by 0.57 LSB and high passives lower it by 0.57 LSB, about four steps of C_C either way from code 16, well inside the range of C_C. The stored codes of the sign-off move the same way, to 18 at ff_hot and 14 at ss_cold.

## Mended testbenches

In the first runs the reset and compensation testbenches failed with slow devices at -40 C, with both typical and low passives. Both failures were in the testbenches, not in the cells.

The reset testbench ended with "the measure top_fall, mid_cm_fall found nothing". Its operating point failed at -40 C (gmin stepping and source stepping both failed), the transient operating point that ngspice falls back to dropped the `.ic` values, and every node started near 0 V. The cause is the case that forces current through the TOP switch. Its MID and LOW float with every switch off, so at -40 C only leakage far below gmin sets them. The testbench now starts both nodes at VCM, and its operating point converges without gmin stepping at every corner of this note and of the sign-off. gmin stays at 1e-15 S so that it does not pose as leakage. A copy with gmin at 1e-14 S had also run. The testbench also gained the turn-on of the MID to VSS switch and the leakage of both VREF switches at the ends of their ranges (Reset switches above).

The compensation testbench ended with "Timestep too small; ... trouble with node pa_10". Node pa_10 is the source that ngspice builds for the measure `par('-i(vleak_off_hi)*1e12')`. It carried a leakage of a few femtoamperes scaled by 1e12 to volts, so 1e-19 A already moved it by the voltage tolerance of 1e-7 V, and the time step shrank to nothing at -40 C. The testbench now reads every source current with `find` or `integ` on `i(...)` and scales it in a `param` measure, so it builds no such source. Three more changes were made to it.

- Each settling search ends at the next ON edge. Before, the plate of the 16-unit case had reached only 0.898 V of 0.9 V by the next edge at 70 ns at ss_cold_typical, and the measure took a crossing after that edge. A plate that does not settle in time now fails the run.
- The 16-unit case uses one `ccswitch` with `units=16`, as the converter does. Before, its 16 units hung on a unit-sized switch.
- A new case switches the same 16 units with 16 unit switches whose plates are joined, and `repeat_error_pct` compares the two forms. Each case has its own kit buffer, so both forms see the same edge.

The figures at the sign-off corners are in the design note (Switches and drivers, Results). At ss_cold the reset testbench settles in 24.85 ns and the compensation testbench in 7.82 ns for a bit.

## Leakage of the VREF reset switches

The MID and LOW switches to VREF were first regular 5/0.15 um PMOS whose gate is held at VDDA when off. At 1.71 V the gate is only 0.11 V above VREF. With fast devices at 85 C each of them leaked 11.1 nA into its node, against 0.27 nA at 1.89 V. Both figures are operating points of the cell with MID and LOW held at 0.06 V. In the first run at ff_hot_low this put 10.95 fC onto a floating MID in 1 us.

Over a 0.7 us conversion 11.1 nA brings 7.7 fC onto MID. A 130 fF unit on MID that swings 1.6 V moves 208 fC and weighs 8 LSB, so one LSB is about 26 fC at MID, and 7.7 fC is about 0.3 LSB. Two replacements kept the on-resistance and cut the leakage by more than three orders, from single-device operating points (leakage at ff_hot_low with the drain at 0.06 V, resistance at ss_cold_typical with 50 mV across the device):

| PMOS to VREF | Leakage | On-resistance |
|---|---|---|
| pfet_01v8 5 / 0.15 um, first built | 11.1 nA | 921 ohm |
| pfet_01v8 10 / 0.3 um | 2.9 pA | 883 ohm |
| pfet_01v8_hvt 7 / 0.15 um, now built | 3.5 pA | 799 ohm |

The cell now uses the high-threshold device, which adds less junction to MID than the 10 um one. Its drain is still larger than that of the first device, which moves C_P1, so C_BU must follow. In the reset testbench its channel carries 1.04 pA into MID at 0.06 V at ff_hot_low and ff_rc_high_low (Reset switches above). The single-device figure of 3.5 pA also counts the drain junction to the n-well, which the testbench leaves in `mid_charge_low_fc`. The whole cell now puts 0.0124 fC onto a floating MID at 0.06 V in 1 us at ff_hot_low, and 0.0134 fC at ff_hot (`signoff sim -j 1 benches/blocks/blocks.toml topreset --corner ff_hot`), about 0.0005 LSB. The testbench does not split that charge between the MID to VCM switch and the junctions on MID. No row or target covers MID leakage.

## What was not run

- comparator_noise was not run at the crossings. It is not the comparator's shortest testbench, and its figure is an estimate.
- The offset testbench ran with five seeds, not the 30 of the offset_sigma row.
- The bridge and convert testbenches, which hold the whole converter, were not run at the crossings.
- The bootstrap testbench holds a reset cell, and its figures above were made before that cell changed. It was not run again.

## Calibration at ff devices, 85 C and 1.71 V

The bridge testbench was run outside CI at ff, 85 C and 1.71 V on VDDA and VDDD with its five seeds. On seed 1, MID_N fell to -0.102 V at 5.03 us in side N's calibration and the C_C plates to -0.103 V, past the -0.1 V of calibration_node_floor and calibration_plate_floor, while bridge_error read 0.213 LSB. At 1.89 V the plate floor read -0.094 V. The edge is a pre edge of search A, where bit 4 of the C_C array turns off while MID_N stands at 1.13 V, and the cause and the attempt at a fix are recorded in doc/switches.md (Design failures). The change was taken out again after it widened the flip spread at ff_hot in the sign-off run.

signoff/ginkgo.toml keeps the crossing as three project rows on the bridge testbench at ff_hot with VDDA and VDDD at 1.71 V (`at = {vdd = 1.71, vddd = 1.71}`), on seeds 1 and 2, since signoff takes at least two samples (a comma in one --at makes a sweep, so each supply takes its own): calibration_node_floor_ff_1v71, calibration_plate_floor_ff_1v71 and bridge_error_ff_1v71, with the limits of the rows at the sign-off corners. You run them alone with

    signoff sim signoff/ginkgo.toml bridge --corner ff_hot --samples 2 --at vdd=1.71 --at vddd=1.71

The two floors are listed in signoff/pending. The figures of the present design come from the sign-off run in README.md.
