# Switches and drivers

Four cells move charge onto and off the DAC of each side. The bootstrapped switch `bootstrap` (cells/bootstrap.sp) connects the input to the bottom plates of the H groups and C_S while tracking. The inverter drivers `driver` (cells/driver.sp) force every bottom plate to VREF or VSS during a conversion. The reset cell `topreset` (cells/topreset.sp) holds TOP at VCM while sampling and sets MID and LOW before each conversion or calibration trial. The switch `ccswitch` (cells/ccswitch.sp) ties the bottom plates of a compensation unit to VSS or to MID. All four are hand-written SPICE on 1.8 V devices, and every inversion they need is made by a local inverter on VDDA.

## Bootstrapped switch

While SAMPLE is low, a PMOS charges the boost capacitor to VDDA and an NMOS holds its bottom plate at VSS, and the switch gates are held at VSS. When SAMPLE rises, the pass PMOS connects the capacitor's top to the switch gates and a small NMOS connects its bottom to VIN, so the gates ride about one boost voltage above the input. One generator drives six NMOS switches, one for each H group and one for each C_S half, sized 1 um a unit of 130 fF so that every group has the same switch time constant.

The generator is built so that no device sees more than 1.95 V between any two terminals at ff_hot with a 1.7 V input (Design review of the architecture, R7). Three measures do this.

- The gate pull-down is a cascode whose source (`guard`) is pulled to VDDA while tracking, so the cascode sees the boosted gate less VDDA (1.3 V at ff_hot). The cascode sits in an isolated p-well tied to its source.
- The NMOS that tie the pass gate to the capacitor bottom sit in an isolated p-well tied to that bottom, so their gate never stands more than one boost voltage above their body.
- Turn-off runs in a fixed order from the taps of one delay chain. The capacitor bottom is pulled to VSS first (tap 0), which carries the gate down to one boost voltage above VSS. The pass gate is then pulled up to VDDA, which turns the pass PMOS off (tap 3), and only then does the cascode pull the gate down (tap 8). Turn-on runs in the reverse order, and the capacitor bottom is held at VSS until the gate has shared its charge with the capacitor, so it does not dip below VSS.

The boost is set to about 0.9 VDDA at a low input, falling to about 0.78 VDDA at 1.7 V because part of the gate load is to fixed nodes. A larger capacitor (0.95 VDDA) left less than 0.1 V between the gate-to-source voltage at turn-off and 1.95 V.

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | in | 0 to 1.7 V | Input of the side, also drives the capacitor bottom while tracking |
| SAMPLE | in | 0 to VDDD | High tracks. Loaded inside with about 20 fF of gate, which slows the kit buffer's edge |
| H9, H8, H7, H6, SA, SB | out | 0 to VREF | Bottom plates of the H groups and C_S halves |
| VDDA | supply | 1.71 to 1.89 V | Generator and phase chain |
| VSS | ground | | Bulk of the switches and of every NMOS outside the two isolated p-wells |

| Timing at tt | Value |
|---|---|
| SAMPLE rise to gate at 90 % of its boost | 4.3 ns (1.6 V and 1.7 V inputs) |
| SAMPLE fall to gate below 0.1 V | 3.2 ns (1.7 V and 0 V inputs) |

Both times were read from the waveform of the tt run of the bootstrap testbench. Note that the turn-on is slow on purpose, because the 0.42/0.3 um input device raises the capacitor bottom with a time constant of about 2 ns. SAMPLE falls half a cycle after the sampling instant, and the drivers turn on half a cycle later, so the 3.2 ns turn-off fits with a wide margin.

### Exceptions to the voltage limit

Gate to bulk of `bottom_input` and of the six switches is left out of the check, because their channels are inverted whenever the gate is boosted. That voltage reaches about 3.18 V at ff_hot. The n-well of the boosted node is reverse biased by up to 3.18 V against the substrate. It is a well junction, not a MOS device, so the testbench prints it on its own as `well_reverse_v`.

## Driver

The driver is a tri-state inverter on VREF and VSS behind a pre-inverter on VDDA, so OUT follows IN. The enable devices sit next to OUT. With EN low, both output devices are off for any output between VSS and VDDA, which covers the 0 to 1.6 V that a tracking plate takes. You set the load with the `size` parameter in units of 130 fF. The output devices are 1.5 um a unit (PMOS) and 0.5 um a unit (NMOS), with a floor of 0.42 um. Two 1.5 um PMOS in series give about 6.7 kohm a unit at ss_cold, or a 0.9 ns time constant against 130 fF, so 25 ns is 28 time constants where 10.4 are needed.

| Port | Direction | Level | Function |
|---|---|---|---|
| IN | in | 0 to VDDD | High puts OUT at VREF |
| EN | in | 0 to VDDD | Low leaves OUT floating. Tie it to VDDA where the driver is never released |
| OUT | out | VSS or VREF | Bottom plate |
| VREF | supply | 1.6 V | Source of the high level and of the plate charge |
| VDDA | supply | 1.71 to 1.89 V | Pre-inverters, and the n-well of every PMOS |
| size | parameter | 8, 4, 2, 1, 0.5 | Load in units of 130 fF |

## Reset switches

| Switch | Device (um) | Line |
|---|---|---|
| TOP to VCM | low-threshold NMOS 24 / 0.25 | RTOP |
| MID to VCM | low-threshold NMOS 4 / 0.25 | RMCM |
| MID to VSS | NMOS 2 / 0.3, gate from a local inverter with a slow pull-up | RMLO |
| MID to VREF | high-threshold PMOS 7 / 0.15, gate from a local inverter | RMHI |
| LOW to VSS | NMOS 2 / 0.3, gate from a local inverter with a slow pull-up | RLLO |
| LOW to VREF | high-threshold PMOS 7 / 0.15, gate from a local inverter | RLHI |

All lines are active high on VDDD levels. At VCM a regular NMOS gives 44 kohm um at ss_cold and the PMOS is weaker still, so both VCM switches use the low-threshold NMOS, which gives 187 ohm for the TOP switch at ss_cold. At L = 0.25 um it leaks six times less at ff_hot than at L = 0.15 um for the same on-resistance. The TOP switch leaks only while TOP is below VCM, since above VCM its source is the VCM side and its gate sits 0.8 V below it.

The VREF switches are high-threshold devices because their off gate sits at VDDA, only 0.11 V above VREF when VDDA is 1.71 V. A regular 5 um PMOS leaked 11 nA there at ff and 85 C (doc/crossings.md), and the high-threshold 7 um device leaks about 1 pA. The VSS switches of MID and LOW turn on over about 2 ns, because the pull-up of their local inverter is fed through a 0.42/2 um PMOS. At a calibration edge the lower plates fall and these resets turn on together, and a fast reset pulled MID below VSS on top of the plates' own fall (doc/dac.md). Their turn-off stays fast. The TOP reset is driven through a kit delay gate in the analog top, so that TOP opens after MID and LOW and the charge of their switches stays out of TOP.

## Compensation switch

ON high ties PLATE to VSS with an NMOS. ON low ties PLATE to MID through a minimum transmission gate, so a plate never floats (Design review of the architecture, R2). Every NMOS that can leak out of MID has L = 0.3 um.

| Port | Direction | Level | Function |
|---|---|---|---|
| ON | in | 0 to VDDD | High ties PLATE to VSS, low ties it to MID |
| PLATE | out | VSS or MID | Bottom plates of the units that it serves |
| units | parameter | 16, 8, 4, 2, 1 | Units of the bit, each with its own repeated switch devices |
| MID | inout | 0.06 to 1.54 V | Middle node of the side |

An off switch adds its plate node and the channel of its transmission gate to MID. In the tt run this is 2.70 fF against 0.55 fF in the on state, a residue of 2.15 fF at MID = 0.8 V, which is close to the 3 fF step itself. For that reason every unit has its own switch, so the residue scales with the bit and the steps stay binary. A bit's switches are one `ccswitch` instance whose `units` parameter (16, 8, 4, 2 or 1) repeats every device with m on the kit device, and mult scales its mismatch draw to that of the repeated devices. This cut the convert testbench's time by a quarter, and its charge from MID equals that of 16 separate unit switches within 1e-7 % at every corner (repeat_error_pct of the ccswitch testbench). The MIM unit is enlarged by the residue to keep a net step of 3 fF (doc/dac.md). The residue varies by about 0.8 fF over the MID range. One instance a unit also keeps the plate time constant short in the dead band of the gate near MID = 0.85 V at ss_cold, where a minimum transmission gate of regular devices reaches 1 to 2 Mohm (an estimate from device sweeps, not simulated on the cell).

The ground NMOS is 0.42/0.3 um. A 1.5 um device was tried to hold the plates of an on bit nearer VSS when MID falls by a full step in 0.15 ns under its reset, and it was taken out again because its junction made MID more nonlinear (doc/dac.md).

## Testbenches

| Testbench | What it does |
|---|---|
| benches/bootstrap.sp | Switch with its real loads (15 units and two half units on a common TOP, the H and C_S drivers, a `topreset` cell holding TOP at VCM and a lumped bridge and lower section). SAMPLE, the driver enable, the code and the TOP reset come from sky130_fd_sc_hd__buf_2 on VDDD, and VIN comes through 100 ohm. Two frames turn on and off with 1.7 V and 1.6 V at the input, and the second tracks a 10 mV/ns ramp down to 0 V |
| benches/blocks/driver.sp | Drivers of size 8, 4, 2, 1 and 0.5, each loading its group in series with the rest of a 2.2 pF top node, and a size-8 driver held off with its output at 0 V and at VREF |
| benches/blocks/ccswitch.sp | Charge drawn by each state for a 10 mV step of MID at 0.1, 0.8 and 1.5 V, plate settling after ON edges for one unit and for a 16-unit bit, leakage out of MID at its range ends, and the charge of one `units=16` switch against 16 unit switches (repeat_error_pct) |
| benches/blocks/topreset.sp | Settling of every switch from the far end of its node's range, the turn-on of the MID to VSS switch, leakage of the VREF switches at the range ends, TOP switch resistance at VCM, TOP step at the fall of its reset, and 1 us of drift with every switch off |

The bootstrap testbench prints `track_tau_ns`, the largest lag over the levels 1.6, 1.5, 0.8 and 0.1 V on H9 and SA. The lag is read as the time by which the voltage across a group, offset by VCM, crosses each level after the input does, and on a ramp that lag equals the time constant of the whole path (source, switch, group and TOP switch). `lag_spread_ns` is the largest minus the smallest of those eight lags. `max_device_v` is the largest voltage between any two terminals of any MOS device in the generator and the switches over the whole run, with the exceptions above.

The bootstrap testbench integrates with Gear and a 0.1 ns step limit. With the trapezoidal rule the stack nodes of the phase logic ring by up to 90 mV, which the device check would read as stress, and the step stalls at an input breakpoint.

## Results

Every figure is from the schematic, made with `signoff sim CONFIG BENCH --corner CORNER`, where CONFIG is signoff/ginkgo.toml for the bootstrap testbench and benches/blocks/blocks.toml for driver, ccswitch and topreset.

### Bootstrapped switch

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| track_tau_ns | 0.706 | 1.050 | 0.542 | 2 ns at ss_cold |
| lag_spread_ns | 0.117 | 0.245 | 0.052 | |
| max_device_v | 1.833 V | 1.764 V | 1.915 V | 1.95 V at ff_hot |
| Boost at 1.7 V input (boost_1v7) | 1.386 V | 1.296 V | 1.471 V | |
| Boost at 0 V input (boost_0v0) | 1.610 V | 1.534 V | 1.683 V | 0.85 to 0.9 VDDA |
| well_reverse_v | 3.09 V | 3.00 V | 3.18 V | |
| boot_power_uw, generator at 1 MS/s | 1.48 | not run | not run | 10 uW budget |

| Lag (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| H9 at 1.6 V | 0.638 | 0.904 | 0.517 |
| H9 at 1.5 V | 0.634 | 0.893 | 0.515 |
| H9 at 0.8 V | 0.609 | 0.839 | 0.503 |
| H9 at 0.1 V | 0.589 | 0.805 | 0.490 |
| SA at 1.6 V | 0.706 | 1.050 | 0.542 |
| SA at 1.5 V | 0.699 | 1.027 | 0.539 |
| SA at 0.8 V | 0.657 | 0.920 | 0.522 |
| SA at 0.1 V | 0.625 | 0.858 | 0.505 |

The ss_cold and ff_hot runs were made once each, before the two lines of the energy measurement and the separate supply source of the generator were added to the testbench. The circuit is the same. At ff_hot the largest voltage (1.915 V) is drain to source of the upper NMOS of the bottom-hold NAND at the turn-on with a 1.6 V input. The next are the kick NOR (1.909 V) and the release NOR (1.908 V), all on VDDA logic. On the boosted path the pass-gate follower reaches 1.906 V and the cascode 1.903 V, both at the turn-off with a 1.7 V input.

SA lags H9 by up to 0.15 ns at ss_cold, because the fixed parasitics of the driver and switch weigh more on 65 fF than on 1.04 pF. Widening the SA and SB switches to about 0.7 um would close that gap. This was not done, because it could not be checked again at ss_cold.

### Driver

| Figure (tt) | size 8 | size 4 | size 2 | size 1 | size 0.5 |
|---|---|---|---|---|---|
| Settling to 0.05 LSB of a VREF step, rising (ns) | 5.06 | 6.88 | 8.11 | 8.71 | 9.50 |
| Settling to 0.05 LSB of a VREF step, falling (ns) | 4.64 | 5.17 | 5.79 | 7.08 | 4.51 |

`settle_ns` is 9.50 ns at tt against 25 ns at ss_cold. The driver testbench was run at tt only. From the device figures the PMOS is 15 % weaker and the NMOS no weaker at ss_cold, which puts the estimate near 11 ns. With EN low, the size-8 output draws 0.042 nA when held at 0 V and 0.0073 nA at VREF (tt).

### Reset switches

Every figure in this table is from `signoff sim -j 1 benches/blocks/blocks.toml topreset --corner CORNER`, run at tt, ss_cold and ff_hot. The settling figures run from the edge at the input of the reset buffer. The turn-on of the MID to VSS switch runs from the RMLO edge at the buffer output, at half VDDD.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| TOP to VCM from 0.05 V and 1.55 V, settle_top_ns | 4.02 ns | 7.83 ns | 2.92 ns | 30 ns at ss_cold |
| MID to VCM from 0.06 V and 1.54 V, settle_mid_vcm_ns | 11.87 ns | 24.85 ns | 8.24 ns | 30 ns at ss_cold |
| MID to VSS from 1.54 V, settle_mid_vss_ns | 11.35 ns | 12.04 ns | 10.35 ns | 30 ns at ss_cold |
| MID to VREF from 0.06 V, settle_mid_vref_ns | 10.38 ns | 14.01 ns | 8.53 ns | 30 ns at ss_cold |
| LOW to VSS from 1.68 V, settle_low_vss_ns | 10.78 ns | 11.50 ns | 9.82 ns | 30 ns at ss_cold |
| LOW to VREF from -0.08 V, settle_low_vref_ns | 9.79 ns | 13.25 ns | 8.03 ns | 30 ns at ss_cold |
| RMLO edge to MID within 0.05 LSB of VSS, from 1.54 V, mid_vss_turn_on_ns | 11.04 ns | 11.59 ns | 10.07 ns | |
| RMLO edge to the gate of the MID to VSS switch at 90 % of VDDA, mid_vss_gate_ns | 1.78 ns | 2.13 ns | 1.54 ns | |
| TOP switch resistance at VCM, top_on_ohm | 126 ohm | 187 ohm | 108 ohm | a few hundred ohm |
| TOP drift over 1 us, TOP at 0.05 V or 1.55 V, top_drift_uv | 0.96 uV | 0.0006 uV | 67.4 uV | 150 uV at ff_hot |
| Charge onto a floating MID at 0.06 V in 1 us, mid_charge_low_fc | 0.00045 fC | 0.00009 fC | 0.0134 fC | |
| MID to VREF leakage into MID at 0.06 V, leak_mid_0v06_pa | < 0.001 pA | < 0.001 pA | 0.004 pA | |
| MID to VREF leakage into MID at 1.54 V, leak_mid_1v54_pa | < 0.001 pA | < 0.001 pA | < 0.001 pA | |
| LOW to VREF leakage into LOW at -0.08 V, leak_low_m0v08_pa | < 0.001 pA | < 0.001 pA | 0.005 pA | |
| LOW to VREF leakage into LOW at 1.68 V, leak_low_1v68_pa | < 0.001 pA | < 0.001 pA | -0.006 pA | |
| TOP step at the fall of RTOP, top_injection_mv | -9.1 mV | -6.5 mV | -12.3 mV | |

Every target is met. The TOP drift at ff_hot is 0.04 LSB, against 49 uV estimated earlier from a single-device operating point. The leakage figures are the channel current of each VREF switch, positive into its node. Each case has its own VREF source, and the testbench subtracts a case with both nodes at VREF, which removes the current from the n-well into VREF. The run resolves about 0.0001 pA, so smaller figures are given as < 0.001. The high-threshold switches leak most at 1.71 V, where their off gate is closest to VREF (1.04 pA at ff_hot_low, Corner crossings, Reset switches). The -9.1 mV step is common to both sides, since one buffer drives both TOP resets.

### Compensation switch

Every figure in this table is from `signoff sim -j 1 benches/blocks/blocks.toml ccswitch --corner CORNER`, run at tt, ss_cold and ff_hot. The 16-unit figures are for one `ccswitch` with `units=16`, as the converter builds its largest bit.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| Added to MID, bit on, at MID = 0.1, 0.8 and 1.5 V (added_on_ff) | 0.59, 0.55, 0.57 fF | 0.63, 0.59, 0.61 fF | 0.55, 0.52, 0.55 fF | |
| Added to MID, bit off, at MID = 0.1, 0.8 and 1.5 V (added_off_ff) | 2.69, 2.70, 2.02 fF | 2.80, 2.50, 2.10 fF | 2.58, 2.75, 2.01 fF | |
| Residue at MID = 0.8 V, residue_ff_0v8 | 2.15 fF | 1.92 fF | 2.23 fF | |
| Unit capacitor, 1.07 x 1.07 um MIM, unit_ff_0v8 | 2.98 fF | 3.86 fF | 2.25 fF | |
| Plate to MID = 0.9 V within 1 mV, one unit, link_settle_unit_ns | 0.66 ns | 7.68 ns | 0.30 ns | 35 ns |
| Plate to MID = 0.9 V within 1 mV, 16 units, link_settle_bit_ns | 0.78 ns | 7.82 ns | 0.41 ns | 35 ns |
| Plate to VSS within 1 mV, 16 units, ground_settle_bit_ns | 0.61 ns | 0.77 ns | 0.56 ns | |
| Charge drawn from MID while 16 units link, link_charge_bit_fc | 12.67 fC | 14.81 fC | 11.30 fC | |
| The same from 16 unit switches, difference repeat_error_pct | 1.0e-7 % | 8.4e-8 % | 1.1e-7 % | 0.1 % |
| Leakage out of MID, bit on, MID = 1.54 V, leak_on_1v54_pa | 0.20 pA | 0.0016 pA | 12.3 pA | |
| Leakage out of MID, bit off, MID = 1.54 V, leak_off_1v54_pa | 0.20 pA | 0.0045 pA | 12.1 pA | |
| Leakage out of MID, bit off, MID = 0.06 V, leak_off_0v06_pa | 0.071 pA | -0.003 pA | 4.6 pA | |

The ground device of each unit has its own gate, on_gnd, from a local inverter with a minimum PMOS and a 0.42/4 um NMOS. It turns on with ON at once and turns off about half a nanosecond after ON falls, so that a unit turning off while MID falls keeps its plate at VSS until the link holds it (doc/dac.md, attempt 8). After that change the testbench was run again at tt only (`signoff sim -j 1 benches/blocks/blocks.toml ccswitch --corner tt`): link_settle_unit_ns 1.30 ns and link_settle_bit_ns 1.38 ns, slower than before because the long NMOS loads on_bar, ground_settle_bit_ns 0.53 ns, repeat_error_pct 3.6e-9 %, and added_on_ff, added_off_ff and residue_ff_0v8 unchanged (0.55, 2.70 and 2.15 fF at 0.8 V). link_charge_bit_fc rose from 12.67 to 350.3 fC, because the link and the ground device conduct together for half a nanosecond and the MID source feeds that current; in the converter the MID reset supplies it while MID is held for the rest of the pre cycle. The ss_cold and ff_hot columns of the table are of the switch before that change.

The plate settles slowest at ss_cold, in the dead band of the transmission gate near MID = 0.85 V. A bit on one `units=16` switch settles within 0.2 ns of a single unit, and it draws the same charge from MID as 16 unit switches, so the `m` on the kit devices acts as repeated instances. The leakage figures are set with gmin at 1e-15 S, since the default 1e-12 S posed as several picoamperes. A unit leaks most with the bit on at 1.71 V with fast devices (73.7 pA, Corner crossings, Compensation switch).

## Open points

- The reset and compensation testbenches have been run at tt, ss_cold and ff_hot with benches/blocks/blocks.toml and at the eight corners of benches/blocks/crossings.toml (Corner crossings). The driver testbench has been run at tt and at those eight corners, but not at ss_cold or ff_hot. The bootstrap testbench runs at the three corners of the sign-off and at the crossings.
- MID leakage is far too small to move a code. An earlier estimate here put 18 pA through the MID to VCM switch with MID at 0.06 V at ff_hot and took it to move 13 fC over 0.7 us, but 18 pA moves only 0.0126 fC in that time, about 0.0005 LSB. The reset testbench now measures the whole cell. At ff_hot 0.0134 fC reaches a floating MID at 0.06 V in 1 us (mid_charge_low_fc in the table above), a net 13 pA.
- The compensation switch residue (2.15 fF at 0.8 V) is close to the 3 fF step. It is carried by one switch a unit and a larger MIM unit, but its variation with the MID level differs between the calibration searches and the conversion.
- A full-scale input step between frames kicks the floating plates and TOP when the switches turn on, since TOP is held by a finite resistance. An earlier version of the bootstrap testbench, which switched on into a plate code far from the input, took the SA plate to 2.28 V and TOP to 1.52 V at tt for about 1 ns. That is reverse bias on the plate junctions, not gate stress, and tracking recovers from it.

- The gate of the compensation switch's ground device, driven by the 0.42/4 um NMOS of its slow inverter, is kicked above VDDA as ON falls and under VSS as ON rises by the channel charge of that device. An ngspice deck of one 16-unit bit, whose ON and MID followed the bridge testbench and which was not kept, read 0.4 to 0.6 V above VDDA and about 0.7 V under VSS (2.31 V and -0.63 V at ff_hot) on that node in a variant of the switch where it drove only an inverter. The same node drives the ground device's gate in the kept switch, and no row checks device voltage in this cell.

## Design failures

| What failed | Cause | Fix |
|---|---|---|
| A C_C switch of one bit drawn as one device a kind with w scaled and nf = units stopped ngspice with a fatal model check (u0 negative) | The kit picks its model bin from the whole width with nf, so a 6.7 um PMOS took the bin of a wide device | The bit's switch repeats the unit devices with m and mult on the kit devices, which simulated equal to 16 separate unit switches |
| The bootstrap run stopped with "timestep too small" at the first turn-on | With the kit's p-well to deep n-well diode on the two isolated p-wells, the trapezoidal step stalled there. Without it, and with Gear, the run went on | The isolated p-wells are fixed capacitors (0.45 fF/um2). The n-well diode of the boosted node stays |
| With those diodes gone the run still stopped at input breakpoints, naming a source branch as the trouble node | Trapezoidal step control at a breakpoint of the input waveform together with the measure statements. The stall stays with the switch cell removed from the deck and goes away with the measure statements removed, so it is not in the cells | A 0.1 ns step limit and Gear integration in the bootstrap testbench |
| The cascode saw 2.51 V at tt at turn-off with 1.7 V in | The pull-down and the guard pull-up switched together, so the guard reached VSS while the gate was still boosted | The capacitor bottom is pulled down first, which lowers the gate to one boost voltage, and the pull-down starts several stages later. 1.81 V at tt after all fixes |
| A long-channel delay inverter (L = 1 um) overshot to 2.19 V at tt | Miller feedthrough of its large gate charge under a fast input edge | Minimum inverters with 2 um2 NMOS and PMOS gate loads on every tap. Overshoot near 20 mV |
| The capacitor bottom dipped to -0.2 V at turn-on, which put 2.0 V on the kick device | The gate took its charge from the capacitor while the bottom was already released | The bottom is held at VSS until tap 8, after the kick |
| Gate to source of the input device and the pass-gate follower reached 2.30 V at tt at turn-off | The gate lagged the capacitor top through a 2 um pass device while the bottom fell fast | Pass device 6 um, input device 0.42/0.3 um, bottom reset 4 um driven by a slow NAND edge. 1.82 V at tt |
| The capacitor bottom fell to -0.175 V at turn-off | The cascode discharged the capacitor through the still-open pass device | The pass gate is pulled to VDDA (tap 3) before the pull-down starts (tap 8) |
| The kick and the release of the capacitor bottom came together at turn-on | The kick was an AND of two taps with an output inverter, as slow as the later tap | The kick is a single NOR of taps 3 and 5 |
| 1.98 V on a NAND device in a design run at 1.89 V and 85 C | Trapezoidal ringing on the small stack node, -89 mV against -16 mV with Gear | Gear integration in the bootstrap testbench |
| 1.93 V on the boosted path in a design run at 1.89 V and 85 C (tt devices), with the boost at 0.95 VDDA for a low input | The boost left too little room for the turn-off transient | Boost capacitor cut from 70 um2 to 30 um2 (0.9 VDDA). 1.915 V at ff_hot after all fixes |
| The first compensation switch added 7.4 fF to MID when off | A 1.5/0.35 um low-threshold PMOS in the gate, whose channel loads MID | Minimum regular devices, 2.7 fF. One switch a unit carries the residue |
| A regular transmission gate sized for 48 fF reaches about 1 Mohm near 0.85 V at ss_cold | Both devices are near threshold at mid-range on 1.71 V | One switch for each 3 fF unit. The estimate is then a 5 to 10 ns time constant at the worst point (1 to 2 Mohm against 3 fF and the plate node), against 35 ns of settling |
| Leakage read as 4.3 pA at tt | gmin of 1e-12 S across each junction | gmin 1e-15 S in the leakage testbenches |
| Regular devices could not reset TOP to VCM in a few hundred ohm at ss_cold | 44 kohm um for the NMOS and far more for the PMOS at 0.8 V on 1.71 V | Low-threshold NMOS. At L = 0.15 um it leaked 29 pA/um at ff_hot, so L = 0.25 um (4.5 pA/um, same on-resistance) |
| MID_N fell to -0.1007 V and the C_C plates of side N to -0.1011 V in side N's calibration, with ff devices at 85 C and both supplies at 1.71 V (bridge testbench, seed 1), past the -0.1 V of calibration_node_floor and calibration_plate_floor | At a pre edge of search A, bit 4 turned off while MID_N stood at 1.13 V and the lower part fell. Its link closed with ON while the slow gate still held the ground device on, so about 89 fC of MID's charge, C x V_MID for the bit, ran through its 16 units to VSS and MID ended under VSS. The VSS reset of MID pulls it back through a gate that rises over about 2 ns, and at 1.71 V that gate had reached only 1.08 V when MID bottomed out | Tried: the link closes, and one gate later the ground device opens, from two full-swing inverters on the slow node, about half a nanosecond after ON falls. MID_N then bottomed at -0.022 V and the plates at -0.075 V at the same corner and seed, and ss_cold's plate floor was -0.079 V. In the sign-off run of commit 5a9aae2, though, the flip spread at ff_hot rose to 4 codes on seed 1 (row calibration_flip_spread, at most 3), and each transistor run took about 40 % longer than in the run of commit aa24d5c, so the change was taken out again. The crossing's two floor rows are listed in signoff/pending |
