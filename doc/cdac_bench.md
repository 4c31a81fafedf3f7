# Drawn DAC array benches

The drawn DAC array holds both sides, their bridges and C_C in one common-centroid layout. Its configuration signoff/cdac.toml simulates the extracted array on two benches. `cdac` measures the step of the upper bridge's weight between adjacent C_C codes and reads C_P1, C_P2 and the unit count back from the extraction. `hgroups` measures the weights of the H groups against their unit counts.

## C_C step bench

scripts/cdac_steps.py is a command bench. For each corner it writes one ngspice deck in the run folder, which includes the corner's header, the netlist that signoff supplies and cells/ccswitch.sp when that netlist does not define the switch already. The C_C bottom plates of each side go through five `ccswitch` instances with units = 16, 8, 4, 2 and 1, as in the converter. Their ON lines step both sides through codes 0 to 31 together.

At each code, bit 6 (H6) alone steps up by VREF and back, and then the lower part (M5, M4, M3, L2, L1, L0 and the dummy) steps up by VREF and back. Side P steps first and side N after it, so the coupling between the sides never enters a reading. Every step has its own 20 ns slot with 0.3 ns edges, and a whole run is one transient of 5.8 us.

| Node | Held at | Through |
|---|---|---|
| H6 and the lower part | 0 V, stepping to VREF | 100 ohm each |
| H9, H8, H7, SA, SB | VSS | 100 ohm each |
| C_C lines | 0 V or VDDD, with the code | 100 ohm each |
| TOP | VCM | 1 Gohm |
| MID and LOW | VSS | 1 Gohm |

MID starts at VSS and rises by about 1.3 V when the lower part steps up, which is what search A of the calibration sees. The 1 Gohm holds have a time constant of 1 to 2 ms, so they do not move a reading. The deck sets gmin to 1e-15 S, because the default gmin across the switch junctions drove about 100 pA through the MID hold and lifted MID to 96 mV. It also integrates with Gear, because the trapezoidal rule stopped with too small a timestep on the C_C lines at tt. Gear and a tenfold tighter tolerance agreed within 1e-6 LSB.

The weight of the lower part is 64 times its step of TOP over the step of bit 6 at the same code. Each step is read 0.5 ns before its edge and 0.5 ns before the next edge. The run fails when a step still moves by more than 10 uV over the last 9.5 ns of its slot, when MID stands more than 0.1 V from VSS before a lower step, when the weight does not fall at every code, or when ngspice reports an error.

| Figure | Meaning |
|---|---|
| cc_step_lsb | Largest change of the weight between two adjacent codes, either side |
| balance_code_p, balance_code_n | Code at which the weight less 64 crosses zero, interpolated |
| weight_error_code16_p_lsb, weight_error_code16_n_lsb | Weight less 64 at code 16 |
| c_p1_p_ff, c_p1_n_ff, c_p2_p_ff, c_p2_n_ff, mim_units | Read from the netlist (next section) |

Run the bench at one corner with

    signoff sim signoff/cdac.toml cdac --corner tt

and add `--schematic` to run it on cells/cdac.sp. ngspice takes 8 to 9 s a corner on the schematic and 12 to 14 s on the extracted array. The log prints the weight less 64 at every code, the largest step and the codes where the weight does not fall.

### Results

The schematic meets the row at every corner, from `signoff sim signoff/cdac.toml cdac --corner tt,ss_cold,ff_hot --schematic`. Both sides agree within 0.001 LSB.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cc_step_lsb | 0.165 | 0.212 | 0.117 |
| balance_code_p and _n | 18.14 | 16.49 | 20.92 |
| weight_error_code16_p_lsb and _n_lsb | +0.320 | +0.092 | +0.533 |
| mim_units | 130 | 130 | 130 |

The largest step of the schematic lies between codes 0 and 1 at every corner. At ss_cold it is 0.212 LSB, which leaves 0.038 LSB to the limit of 0.25 LSB. The schematic carries no wiring and no reset switches, so its balance codes sit above the stored code 16 of the converter.

The extracted array meets the row at every corner in the sign-off run of README.md, with the bridges sized as in doc/dac.md.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cc_step_lsb | 0.163 | 0.206 | 0.128 |
| balance_code_p | 17.52 | 16.73 | 18.61 |
| balance_code_n | 18.01 | 17.51 | 18.24 |
| weight_error_code16_p_lsb | +0.185 | +0.123 | +0.208 |
| weight_error_code16_n_lsb | +0.239 | +0.246 | +0.180 |

The balance codes are those of this testbench, whose MID carries no reset switches and starts at VSS. The converter stores 13 to 16 (README.md). The balance codes and weights come from `signoff sim signoff/cdac.toml cdac --corner C` at each corner on the same array, which gave the same cc_step_lsb as the sign-off run.

### Design failure: coupling between C_C plates

The first drawing of the array failed at every corner, because its weight did not fall at every code. While one bit is on and another is off, the capacitance between their plates loads MID; while both are on or both off, it does not. The capacitance of C_C at a code was then no longer the sum of its bits, and the weight rose by up to 0.39 LSB from code 5 to code 6 at tt. The couplings were 10.2 fF between bits 2 and 4, 5.8 fF between bits 1 and 2 and 3.7 fF between bits 0 and 3, against a 3 fF step. The fix runs every C_C trunk between a VSS line and a MID line (doc/layout.md), which leaves at most 1.06 fF between any two bits.

## Parasitics read back from the extraction

scripts/parasitics.py reads a flat netlist of the cdac subcircuit, as Magic's extraction writes it, and prints for each side these figures.

| Figure | Definition |
|---|---|
| c_p1_p_ff, c_p1_n_ff | Parasitic capacitance from MID to every node but TOP of the same side |
| c_p2_p_ff, c_p2_n_ff | Parasitic capacitance directly between TOP and MID, beside C_BU |
| mim_units | cap_mim_m3_1 devices whose plates are on two different nets |
| c_plow_p_ff, c_plow_n_ff | Parasitic capacitance from LOW to every node but MID (printed by the script alone) |
| c_pbl_p_ff, c_pbl_n_ff | Parasitic capacitance directly between MID and LOW, beside C_BL (printed by the script alone) |

Only the C elements that the extraction adds count as parasitic. The MIM devices do not, and a MIM with both plates on one net is a dummy, which LVS drops too. Net names are read in either case, and the pieces NET__n of a resistance extraction join their net. The reader follows `.include` lines, takes the first `cdac` subcircuit as ngspice does, and fails on a missing file, an empty netlist, a capacitor value that does not parse, a missing subcircuit, or a missing TOP or MID net. Run it on its own with

    python3 scripts/parasitics.py build/extracted/cdac.spice

The drawn array as it now stands gives these figures at every corner, since the extraction does not change with the corner.

| Figure | Side P | Side N |
|---|---|---|
| C_P1 | 127.5 fF | 141.1 fF |
| C_P2 | 12.9 fF | 12.7 fF |
| C_P,LOW | 81.0 fF | 86.5 fF |
| C_PBL | 11.3 fF | 11.6 fF |
| MIM units | 65 | 65 |

mim_units is 130. About 42 fF of C_P1 runs to the M bottom plates, the capacitance that the extraction adds between the plates of every unit (about 5.7 fF a unit). The shields of the C_C trunks add about 30 fF to C_P1 against the first drawing (95.4 and 109.2 fF). Side N carries about 14 fF more, mostly on its longer MID strap (doc/layout.md).

## H group bench

scripts/hgroups.py is a command bench like the C_C step bench, and writes one ngspice deck a corner in the run folder. It holds each side in its state after sampling, steps the bottom plates of H9, H8, H7 and H6 up by VREF and back one group at a time, and reads the step of TOP.

| Node | Held at | Through |
|---|---|---|
| H9, H8, H7, H6 | 0 V, stepping to VREF in turn | 100 ohm each |
| SA and SB | VREF and VSS | 100 ohm each |
| M, L and the dummy | the held pattern: side P M 011, L 111, dummy 1; side N M 100, L 000, dummy 0 | 100 ohm each |
| C_C lines | code 16 through the real switches | 100 ohm each |
| TOP and MID | VCM | 1 Gohm |
| LOW | VREF on side P, VSS on side N | 1 Gohm |

Each group has a 20 ns slot to rise and one to fall, side P first. Its weight W is the mean of the rise and the fall of TOP, read as in the C_C step bench, and the run fails on a step that has not settled, a step that is not up, or an ngspice error. With the lower part taken as calibrated to exactly W6, one LSB is (W9 + W8 + W7 + 2 W6) / 1024, and the DNL of the nominal array at the transitions of bits 9, 8 and 7 is:

| Figure | Meaning |
|---|---|
| h9_p_lsb to h6_n_lsb | Weight of each group in LSB, nominally 512, 256, 128 and 64 |
| dnl_511_p_lsb, dnl_511_n_lsb | (W9 - W8 - W7 - 2 W6) / LSB, at code 511 |
| dnl_255_p_lsb, dnl_255_n_lsb | (W8 - W7 - 2 W6) / LSB, at codes 255 and 767 |
| dnl_127_p_lsb, dnl_127_n_lsb | (W7 - 2 W6) / LSB, at code 127 and its copies |
| weight_error_lsb | Largest magnitude of the six, the row h_group_weight_error (at most 0.1 LSB) |
| top_plate_h9_p_ff to top_plate_h6_n_ff | TOP to each group's plates in the extracted netlist, per unit |
| mid_plate_h9_p_ff to mid_plate_h6_n_ff | MID to each group's plates in the extracted netlist |

Run it at one corner with

    signoff sim signoff/cdac.toml hgroups --corner tt

ngspice takes about 1 s. The figures before and after the H groups were drawn equal are in doc/dac.md (The H groups are not binary on the drawn array). On the array as drawn now the row reads 0.029 LSB at tt, 0.026 LSB at ss_cold and 0.034 LSB at ff_hot.
