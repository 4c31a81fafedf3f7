# Split DAC

The DAC of each side has three sections of cap_mim_m3_1 units joined by two bridge capacitors. H holds bits 9 to 6 (8, 4, 2 and 1 units) and the sampling unit C_S on TOP. The upper bridge C_BU joins TOP to MID. M holds bits 5 to 3 (4, 2 and 1 units) and the compensation array C_C on MID. The lower bridge C_BL joins MID to LOW, and L holds bits 2 to 0 (4, 2 and 1 units) and one dummy unit on LOW. Every unit is its own instance, so each draws its own mismatch (Design review of the architecture, R10). The top plate (first terminal) of every capacitor is on TOP, MID or LOW.

cells/cdac.sp is written by scripts/gen_cdac.py (`make cdac`). Change the generator, not the netlist.

## Sizes

| Element | Value | Reason |
|---|---|---|
| Unit C | 130 fF, 7.91 um square | The kit's model gives 2 fF/um2 over the drawn side plus 0.15 um. The worst transition (511 to 512) carries 18 unit errors after calibration, and a sigma of 0.47 %·um over the square root of the area keeps three sigma of it inside 0.34 LSB (Design of a 12-bit 1 MSps SAR ADC Based on Capacitor Mismatch Analysis, section 3.1) |
| C_S | two half units of 65 fF | One half goes to VREF and one to VSS after sampling, which cancels the 32 LSB that M, L and the dummy hold while sampling |
| C_BL | (8 C + C_P,LOW) / 7 - C_PBL + trim = 144.1 fF (P), 145.0 fF (N) | Makes the lower section weigh one M unit on MID. C_P,LOW is read back from the extraction with 4 fF of reset switch added, C_PBL is the extracted wiring beside C_BL, and the trim (-6.7 fF) comes from the bit weights of the extracted array (below) |
| C_BU | (8 C + C_P1 + C_C at code 16) / 7 - C_P2 + trim = 174.4 fF (P), 176.4 fF (N) | Makes M and the lower section weigh one unit on TOP with C_C near mid-range. C_P1 and C_P2 are read back, with 57.3 fF of reset and C_C switches added to C_P1, and the trim (-0.7 and -0.5 fF) comes from the codes that the bridge testbench stores with the real switches (Design review of the architecture, R9), centred so that the flips keep at least 8 codes from the ends of the range at every corner |
| C_C unit | 5.15 fF (1.46 um square), 1, 2, 4, 8 and 16 copies | A step of 3 fF net of its switch, 0.12 to 0.13 LSB of bridge weight at tt on the drawn array, range about +/-2 LSB |

The sizes of the two sides differ because MID_N carries 14 fF more wiring than MID_P in the drawn array (doc/layout.md).

## Parasitics read back from the extraction

scripts/parasitics.py reads the extracted netlist of the drawn array (build/extracted/cdac.spice, written by `signoff extract signoff/cdac.toml cdac`) and prints, per side, C_P1 (all that MID sees but TOP and the MIM units), C_P2 (TOP to MID beside C_BU), C_P,LOW (all that LOW sees but MID and the units) and C_PBL (MID to LOW beside C_BL), and the count of MIM units. The cdac testbench of signoff/cdac.toml prints C_P1, C_P2 and the count at every corner. These are the values of the array as it is now drawn.

| Read back | Side P | Side N | First estimate |
|---|---|---|---|
| C_P1 | 128.9 fF | 142.3 fF | 15 fF |
| C_P2 | 11.8 fF | 12.0 fF | 2 fF |
| C_P,LOW | 82.1 fF | 88.0 fF | 10 fF |
| C_PBL | 10.1 fF | 10.0 fF | none |
| MIM units | 65 | 65 | 65 |

About 42 fF of C_P1 and 47 fF of C_P,LOW is the capacitance that the extraction adds between the top plate and the bottom plate of every unit (about 5.7 fF a unit). It moves with the plates, so it acts as part of the units, and the formulas count it as load. That is why the C_BL trim is large. The units of every group carry the same share, so the binary ratios hold.

The resize was made in two steps on the extracted array at tt. First the bit weights of benches/blocks/cdac.sp (`signoff sim benches/long.toml weights --corner tt`) showed L, the dummy and C_BL weighing 8.48 LSB against 8.09 LSB for the M3 unit (4.8 % heavy) with the sizes of the schematic, and 8.32 against 8.33 LSB after the trim. The redrawn H groups (below) took the MID dummies away from the L units and moved C_PBL and C_P,LOW, and with the new read-back values and the old trim the same testbench gave 8.28 against 8.33 LSB. The trim is now -6.7 fF, which gives 8.32 against 8.32 LSB. Then the bridge testbench (`signoff sim signoff/ginkgo.toml bridge --corner tt --samples 2`) stored codes 22 to 23 with the upper trims at +5.3 and +5.6 fF, and 15 to 16 with -0.7 and -0.5 fF. Once the TOP reset was delayed (design failures below), those trims stored 16 to 17 at tt and 16 to 18 at ff_hot, where the nominal run raised CAL_ERR. The trims of -1.5 and -1.3 fF stored 14 or 15 at tt and 13 to 15 at ff_hot, which kept the flips of the first calibration, a trim code apart, off the ends of the range. Once the fine null took that spread away (doc/controller.md), the trims went back to -0.7 and -0.5 fF: in the sign-off run of README.md they store 16 or 17 on both sides at every corner, with every flip, fine and trim code at least 8 codes from an end (9 at tt and ff_hot).

## Block testbench

benches/blocks/cdac.sp steps the bottom plates of side P one group at a time with ideal sources and reads the step of TOP. With the first estimates (C_C unit 3 fF, C_P1 25 fF) it gave these weights at tt (`signoff sim benches/blocks/blocks.toml cdac --corner tt`):

| Bit | 9 | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 | dummy |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Weight, LSB | 512 | 256 | 128 | 64 (reference) | 32.21 | 16.11 | 8.05 | 4.04 | 2.02 | 1.01 | 1.01 |

One LSB moves TOP by 1.445 mV. The lower part weighed 64.45 LSB against bit 6, so the bridge error before calibration was +0.45 LSB. With the present sizes the same testbench gives +2.54 LSB, because C_BU now allows for the 46 fF that the C_C switches add to MID and this testbench ties the off units to MID without switches. The bridge testbench, with the real switches, is the one that sets C_BU.

## Bridge weight in three conditions

The capacitance on MID depends on its level, through the junctions and channels of the C_C and reset switches, so the weight of the lower part depends on where MID swings. Search A resets MID to VSS and swings it up by about 1.2 V, search B resets it to VREF and swings it down, and a conversion resets it to VCM with the held 32 LSB and swings it over about 0.2 to 1.4 V. The bridge testbench therefore measures the weight at the stored code in all three conditions on each side (doc/testbenches.md), and weight_error_lsb is the worst of the six.

The residual at the stored code splits into four parts. The figures are from `signoff sim signoff/ginkgo.toml bridge --corner tt --samples 2` on the extracted array, and the step is 0.12 to 0.13 LSB of bridge weight at tt.

| Part | Size at tt | Systematic | What was done |
|---|---|---|---|
| Disagreement between searches and trial | 1.8 steps before the fix, both searches low | yes | The TOP reset now opens after the MID and LOW resets (design failure below) |
| Step quantization | up to one step, half a step on average | yes, +0.06 LSB on average | Both searches return the last code before the flip, and the rounding of the stored code is fixed by the design review (R4). It is left |
| Level dependence | search B reads 0.03 to 0.13 LSB above search A, the conversion between them | partly, the mean of the searches tracks the conversion | It cancels in the mean of the two searches to within about 0.03 LSB |
| Offset residual | the trim leaves up to 6.7 steps, which moves the two flips apart | no | It drops out of the mean of the flips |

These runs used the upper trims of -0.7 and -0.5 fF. Before the fix, every seed read +0.11 to +0.29 LSB, the worst in search B's condition (0.293 LSB, side N). TOP_P minus TOP_N read just before each test edge of side P's calibration showed why. It sat at -0.166 mV in search A and +0.129 mV in search B against +0.031 mV in the offset null, so the searches saw the lower part about one step lighter than the trials did. After the fix the same two seeds read:

| Seed | Side | Flips A and B | Stored | Search A | Search B | Conversion |
|---|---|---|---|---|---|---|
| 1 | P | 19, 14 | 17 | +0.001 | +0.033 | +0.047 |
| 1 | N | 22, 11 | 17 | +0.009 | +0.111 | +0.089 |
| 2 | P | 21, 11 | 16 | +0.052 | +0.034 | +0.077 |
| 2 | N | 20, 13 | 17 | +0.008 | +0.143 | +0.110 |

The conversion's condition reads +0.05 to +0.11 LSB, which is the half-step bias of the rounding and the level dependence. The figures at the other corners are in README.md.

## Input sweep

benches/sweep.sp takes the differential input from -1.6 V to +1.6 V in 17 steps of 0.2 V, one conversion each, on the extracted array (`make sweep`). It checks that MID and LOW stay inside the limits of the rows convert_node_floor (-0.1 V) and convert_node_headroom (0 V) over the whole range, which the six inputs of the convert testbench do not reach (Design review of the architecture, R1).

| Figure | tt | ff_hot |
|---|---|---|
| Lowest MID or LOW | -0.074 V (LOW_N) | -0.075 V (LOW_N) |
| VDDA less the highest MID or LOW | 0.125 V | 0.214 V |
| Codes from -1.6 V to +1.6 V | 0, 62, 126, 190, 254, 318, 382, 446, 510, 575, 639, 703, 767, 831, 895, 959, 1023 | 0, 63, 127, 191, 254, 319, 382, 446, 510, 575, 639, 702, 766, 830, 894, 958, 1022 |

Both corners stay inside the limits, from `signoff sim benches/long.toml sweep --corner tt` and `--corner ff_hot` with the upper trims of -0.7 and -0.5 fF. The present trims store one to three codes lower, which moves MID by a few millivolts at most. Each conversion is 64 codes from the last, and the ends clip at 0 and 1023. The ff_hot run has no mismatch and ended calibration with CAL_ERR high. Its search A on side P returned 31, because the offset left after the trim spread the two flips of side P to 31 and 5 around a balance near 18, and it stored 18. The same happened in the convert testbench at ff_hot in an earlier sign-off run with those trims (flips 31 and 5, stored 18, CAL_ERR high), while its fit error stayed at 0.21 LSB. None of the 15 bridge runs with mismatch raised CAL_ERR. The flips spread by up to 13 steps either side of the balance, more than the 7.8 steps of one trim code at ff_hot, so part of the offset moves between the offset null and the searches. The stored code was therefore centred lower, with upper trims of -1.5 and -1.3 fF. The convert testbench at ff_hot without mismatch then ends with flips 27 and 3 on side P and 25 and 3 on side N and no CAL_ERR (`signoff sim signoff/ginkgo.toml convert --corner ff_hot`). The margin is three codes at either end. Why the offset moves between the offset null and the searches is not found yet, and a trim element finer than one LSB (doc/controller.md, Unmet case) would widen the margin.

## Design failures

### Off C_C switches broke the binary steps

The first cut had one switch for each C_C bit and a 3 fF unit. The switch ties an off bit's plates to MID through a transmission gate, and an off switch adds 2.70 fF to MID against 0.55 fF when on (doc/switches.md). The net step of bit k was then 2^k x 3 fF - 2.15 fF, which gives 0.85, 3.85, 9.85, 21.85 and 45.85 fF. The step from code 15 to 16 was about three nominal steps, right where the stored code sits.

Fix: one switch for each 3 fF unit (1, 2, 4, 8 and 16 switches, with the plates of a bit joined), so the residue scales with the bit exactly as the capacitance does. The unit was enlarged by the residue to 5.15 fF to keep a 3 fF step.

### C_C plates kicked below VSS during calibration

The pre edge of every calibration trial applies the new pattern, the new C_C trial code and the resets at once. In search A, MID falls from about 1.2 V to VSS as the lower part drops, and a unit that turned off at the same instant had its plate still held at VSS by the turning-off NMOS. The falling MID coupled through the unit and took the plate to -0.17 V at tt, beyond the VSS - 0.1 V that the plan allows for MID and LOW. Three attempts were made. Each figure here and in the next section comes from a copy of benches/bridge.sp without its mismatch line, run at tt with `signoff sim`, which is the nominal circuit.

| Attempt | Lowest C_C plate | Other effect |
|---|---|---|
| C_C lines through one sky130_fd_sc_hd__dlygate4sd3_1 instead of a buffer, so a unit changes state about 0.5 ns after the drivers | -0.114 V | none; kept |
| Two delay gates in series (about 1 ns) | -0.114 V | none; taken out |
| Ground NMOS of the C_C switch widened from 0.42 to 1.5 um | -0.111 V (bit 4 -0.034 V, bits 1 and 0 still -0.11 V) | off residue 2.15 to 2.94 fF, weight error -0.148 to -0.170 LSB; taken out |

What was left after these three is a dip of about 0.1 V for under 0.3 ns on the plates of units that stay on, while MID falls by a full step in 0.2 ns. Three more attempts followed the finding that MID fell under its VSS reset (Design review of the architecture, first circuit, V3). Each figure is the lowest C_C plate from the release of RST_N to CAL_DONE in a copy of benches/bridge.sp without mismatch at tt, run with ngspice and the controller of the same commit.

| Attempt | Lowest C_C plate | Other effect |
|---|---|---|
| 4. The MID and LOW resets to VSS get their gate through a local inverter fed by a 0.42/2 um PMOS, a 2 ns turn-on (cells/topreset.sp) | -0.074 V over the first trials of search A, -0.127 V over the whole calibration | MID's lowest level -0.063 V to -0.022 V, LOW's unchanged; kept |
| 5. The C_C lines on buf_4 instead of a delay gate, so that a unit changes state before the drivers move MID (cells/analog.sp) | -0.108 V | the dip of a unit changing state while MID falls is gone; kept |
| 5b. As 4, with three delay gates on each C_C line instead of one | -0.107 V | the same effect as 5, with 20 more cells; not kept |
| 6. As 5, with the pre-inverters of the M, L and dummy drivers slowed (0.42/1 um) | -0.102 V | MID fell to -0.090 V under its reset, because the reset now acts before the plates have fallen; not kept |

Attempt 4 alone moved the worst dip to a unit that turns on or off at a trial's pre edge. The delay gate let it change state 0.3 ns after the edge, while the slower MID was still falling, and its plate fell to -0.127 V. Attempt 5 removes that. What remains is the dip of units that stay on in the test step of search B, where the lower part falls by VREF and MID, which floats then, falls with the drivers' edge. No reset acts there, so the slowed reset cannot help it, and slowing the drivers moves the undershoot to MID itself (attempt 6). With attempts 4 and 5 and the drawn array, the row calibration_plate_floor was met at every corner with 5 seeds: the lowest plate was -0.092 V at ff_hot, -0.089 V at tt and -0.083 V at ss_cold, in a sign-off run with the upper trims at -0.7 and -0.5 fF. The extraction adds capacitance from each C_C plate net to VSS, which divides the kick of the falling MID further than the schematic did (-0.108 V at tt). Centring the stored code lower (Input sweep) then took that margin away: with the stored code one to three codes lower, the lowest plate is -0.107 V at ff_hot on 2 of 5 seeds in the sign-off run of README.md, and the row is listed as missed again. Two more attempts followed with the fine null in place. Each figure is the lowest C_C plate of `signoff sim signoff/ginkgo.toml bridge --corner ff_hot --samples 5` on the extracted array.

| Attempt | Lowest C_C plate at ff_hot | Other effect |
|---|---|---|
| 7. The upper trims back to -0.7 and -0.5 fF, so the stored code sits at 16 to 17 again | -0.113 V on 3 of 5 seeds | The worst dip moved to a unit of bit 4 on side N that turns off at a pre edge of search A while MID falls by 1.1 V in 0.3 ns: its ground device turned off with the edge, before the link had taken the plate, and the plate followed MID down. Kept, for the range margin |
| 8. As 7, with the ground device of each C_C unit on its own gate, which turns on with ON at once and off about 0.5 ns after it (a 0.42/4 um NMOS and a minimum PMOS, cells/ccswitch.sp) | -0.093 V (5 values from -0.093 to -0.089 V); -0.094 V at tt and ss_cold and -0.093 V at ff_hot in the sign-off run of README.md | The plate stays at VSS through the falling edge of MID while the link takes it over. For that half nanosecond the link and the ground device both conduct, so the MID reset supplies about 350 fC for a bit of 16 units (tt); MID is reset for 35 ns after the edge. The lowest MID fell from -0.074 to -0.091 V and bridge_error read 0.224 LSB on one seed. Kept |

In an ngspice deck with an ideal MID falling 1.14 V in 0.3 ns at ff_hot and one 16-unit bit, the plate dipped to -0.146 V with the old switch and to -0.057 V with the slow-off gate, for gate lengths of the slow NMOS from 1 to 8 um alike; 4 um gives the ground gate its 0.5 ns.

### Stored code 17 at tt

With the switch residues estimated as above, the nominal bridge testbench at tt stored 17 on both sides (flips 23 and 11). After the change below it stores 16 (flips 21 and 10), and in the sign-off run with mismatch it stores 16 at tt, 14 or 15 at ss_cold and 18 or 19 at ff_hot (README.md). C_BU was made 0.6 fF smaller, about 1.5 steps of bridge weight, so that the stored code at tt is 16 (Design review of the architecture, R9). The drawn array will need the same correction from the extracted C_P1 and C_P2.

### MID reset charge reached TOP after TOP floated

With the array extracted and C_BU resized to store 16 at tt, every seed still read +0.11 to +0.29 LSB at its stored code, and search B missed 0.25 LSB on side N. All resets opened at the same falling edge. The charge of the MID switch that opened (the NMOS to VSS in search A, the PMOS to VREF in search B) reached TOP through C_BU once TOP floated, which shifted TOP by -0.2 mV in search A and +0.1 mV in search B. A shift of opposite sign in the two searches moves both flips the same way, so it does not cancel as an offset does. The fix puts a kit delay gate (sky130_fd_sc_hd__dlygate4sd3_1) ahead of the buffer of the TOP reset, so that TOP opens after MID and LOW. The residual fell to +0.00 to +0.14 LSB at tt.

### The lower section weighed 4.8 % too much on the drawn array

The bit weights of the extracted array at tt gave L, the dummy and C_BL 8.48 LSB against 8.09 LSB for the M3 unit, which would have put a DNL of -0.36 LSB at every eighth code. The extraction adds 11.3 fF of wiring beside C_BL and about 5.7 fF between the plates of every unit, which the first formula did not know. The fix sizes C_BL from the read-back values with a trim of -7.7 fF, checked with the same testbench (8.32 against 8.33 LSB).


### The H groups are not binary on the drawn array

The `.ci/run` of commit deb4ee3 (and again that of 2174b10, in README.md) missed model_dnl on mismatch seed 12 (0.53 LSB at ff_hot, also with C_C held at the noiseless balance), and the worst code of every seed was 511. Over the 20 seeds of that run the DNL at code 511 had a mean of -0.21 LSB at tt, -0.17 LSB at ss_cold and -0.23 LSB at ff_hot, and at 255 and 767 about -0.1 LSB, while the other 64-code boundaries averaged zero. So the error is systematic, and it lies in the H section, which the calibration does not touch. The model testbench's parameters of the nominal tt run, converted by hand with 64 conversions a code to get under the 1/17 LSB resolution of the testbench's ramp, give -0.20 LSB at code 511 with C_C at the balance, -0.26 LSB after calibration, and -0.14 LSB at 255 and 767. Holding side N's centring code at 0 left these figures unchanged.

The extracted array gives each H unit a different share of wiring. Per unit, the fringe from TOP to the group's plates is 5.680 fF for bit 9, 5.710 fF for bit 8, 5.743 fF for bit 7 and 5.711 fF for bit 6, and the coupling from MID to the group's plates is 0.234, 0.173, 0.328 and 0.419 fF, which reaches TOP through C_BU at about an eighth. The units of bit 9 therefore weigh 0.06 to 0.08 fF less than those of bits 7 and 6, and eight of them less than the seven units and the lower part that code 511 holds: about -0.17 LSB of one side's weight at 511 and -0.08 LSB at 255, close to what the model shows. The random part (about 0.11 LSB sigma at code 511) takes the worst of 20 seeds past 0.5 LSB.

Once the VSS strip between the two sides took the coupling out of the calibration (next section), the worst of 20 seeds read 0.471 LSB at tt, 0.412 LSB at ss_cold and 0.412 LSB at ff_hot on the previous drawing (`signoff sim signoff/ginkgo.toml model --corner tt --samples 20`, and ss_cold and ff_hot, in Verilator), so model_dnl was met again, by 0.03 LSB at tt, with the systematic part at code 511 still in it.

A copy of the array with every H unit on its own net (not kept) showed where the differences came from. A bottom-plate lane picks up capacitance to TOP where it crosses a row gap, about 0.005 fF a gap, and about 0.02 fF a gap where it runs beside the spine. A lane ran from its group's highest unit down, so per unit H9 crossed 2.25 gaps and H7 and H6 crossed 5. The units of the bottom row lacked about 0.05 fF, because the spine of their column stopped at their tab. Units beside a MID dummy took about 0.42 fF from MID, and units beside the C_C block 0.17 to 0.32 fF from its outer MID line.

The drawing now gives every H unit the same surroundings (doc/layout.md, H groups and Tracks):

- The H lanes of a TOP column lie side by side, with a lane of the whole height at each end and a VSS filler above every shorter lane, so that every H lane has a neighbour on both sides over its whole height.
- Every group's lanes cross five row gaps for each of its units. H9 has two lanes in each TOP column, the H9 and H8 lanes run the whole height, the H7 lanes start at their units (rows r and -r), and the H6 lane rises to the centre row.
- The spine of a TOP column also crosses the gap below its lowest unit.
- The dummies of the MID columns are tied to VSS, and C_S takes the two TOP slots beside the MID dummies of the C_C column, so no H unit faces a MID plate. Of the four H pairs beside the C_C block, two are H9, one H8 and one H7, which puts MID on the groups in proportion at codes 511 and 255.

The H group testbench of signoff/cdac.toml (doc/cdac_bench.md) prints the capacitances from the extracted netlist and the weights from a transient. The figures before are from the same testbench on the previous drawing. The capacitances are the same at every corner (`signoff sim signoff/cdac.toml hgroups --corner tt`).

| Group | TOP to plates a unit, P and N, before (fF) | After (fF) | MID to the group, P and N, before (fF) | After (fF) |
|---|---|---|---|---|
| H9 | 5.680, 5.664 | 5.711, 5.688 | 1.868, 1.938 | 0.645, 0.749 |
| H8 | 5.710, 5.711 | 5.713, 5.688 | 0.693, 0.791 | 0.278, 0.388 |
| H7 | 5.743, 5.709 | 5.720, 5.697 | 0.657, 0.806 | 0.227, 0.332 |
| H6 | 5.711, 5.714 | 5.715, 5.690 | 0.419, 0.430 | 0.029, 0.036 |

The weights at tt were 511.92, 256.00, 128.05 and 64.015 LSB (P) and 511.90, 256.02, 128.04 and 64.020 LSB (N) before, and are 512.00, 256.00, 128.01 and 63.998 LSB (P) and 511.99, 256.00, 128.02 and 63.995 LSB (N) now. The DNL at each transition, in LSB, from `signoff sim signoff/cdac.toml hgroups --corner C` at each corner:

| Transition | tt before | tt | ss_cold before | ss_cold | ff_hot before | ff_hot |
|---|---|---|---|---|---|---|
| 511, side P | -0.156 | -0.003 | -0.136 | -0.001 | -0.179 | -0.005 |
| 511, side N | -0.207 | -0.012 | -0.181 | -0.009 | -0.238 | -0.015 |
| 255 and 767, side P | -0.080 | -0.009 | -0.070 | -0.008 | -0.091 | -0.010 |
| 255 and 767, side N | -0.053 | -0.011 | -0.046 | -0.010 | -0.061 | -0.013 |
| 127 and its copies, side P | +0.019 | +0.015 | +0.017 | +0.013 | +0.022 | +0.017 |
| 127 and its copies, side N | -0.001 | +0.029 | -0.000 | +0.026 | -0.001 | +0.034 |
| h_group_weight_error (limit 0.1) | 0.207 | 0.029 | 0.181 | 0.026 | 0.238 | 0.034 |

What is left is largest at code 127 on side N. The H7 units carry 0.007 fF a unit more TOP than the others, and their pair beside the C_C block carries 0.33 fF of MID, which H6 cannot match with its single unit. The model and the converter testbenches were not run on this drawing, so the model's DNL at code 511 is not measured yet.

The redraw moved C_P1 by +1.4 and +1.2 fF, C_P2 by -1.1 and -0.7 fF and C_PBL by -1.2 and -1.6 fF (P and N), mostly because the VSS dummies took MID plates away from C_BU and from the L units. With the old read-back values the balance codes of the C_C step testbench fell to 15.6 and 16.4 at tt. The read-back values in scripts/gen_cdac.py are now those of this drawing and the upper trims are unchanged, which put the balance codes back at 19.85 and 19.61 at tt, 18.76 and 18.98 at ss_cold and 21.48 and 20.06 at ff_hot (doc/layout.md). The lower trim was set again (Parasitics read back from the extraction).

These drawings were tried on the way. Their figures were estimated from the extracted TOP and MID capacitances of each group, with MID counted at one eighth, which agreed with the testbench within 0.01 LSB on the first and the last drawing.

| Drawing | DNL at 511, P and N | DNL at 255, P and N | Kept |
|---|---|---|---|
| The previous drawing | -0.163, -0.208 | -0.080, -0.053 | |
| The spine over the gap below the lowest unit | -0.126, -0.173 | -0.087, -0.052 | yes |
| As above, with VSS dummies in the MID columns | -0.125, -0.171 | -0.087, -0.051 | yes |
| As above, with a VSS lane at each end of the H lanes, one lane a group in each column | -0.053, -0.118 | -0.053, -0.060 | no |
| As above, with every H lane over the whole height | -0.105, -0.174 | -0.093, -0.103 | no, every lane then adds the same to its group whatever its units |
| The drawing described above | -0.011, -0.013 | -0.009, -0.011 | yes |

The first spine reached 0.3 um from the met4 of the bottom ring and gave four met4.5b errors (0.4 um from metal wider than 3 um). It now stops 0.4 um short.

### Coupling between the two sides spread the flips at ff_hot

The sign-off run of search B's extra fine code (`.ci/run` of commit deb4ee3) spread side N's flips by 4 codes at ff_hot on seed 1 against 3. An instrumented copy of the bridge testbench at ff_hot without mismatch printed TOP of both sides 2 ns before each test edge and 0.3 ns before each decision of the nulls and the searches, one run at a time. Against the fine null, the other side's TOP stepped by +0.172 mV more at the test edge in search A and by -0.177 mV in search B, while its own codes were the same in all three (side P's calibration; +0.089 and -0.106 mV for side N's). The residue that the reset openings left on TOP differed far less: side P -0.034 mV in the null, -0.024 mV in search A and -0.092 mV in search B, side N +0.013, +0.003 and +0.082 mV. TOP had settled 20 ns before every decision, and leakage moved it by under 0.01 mV.

So the side under test reached the other side's TOP through the drawn wiring. In search A its lower part and MID swing up, in search B down, while the other side floats at its null, so the coupling moves the comparator's input by opposite amounts in the two searches and spreads the two flips instead of cancelling. At ff_hot one C_C step is only 0.11 mV of TOP difference, so ±0.17 mV is about 1.5 steps each way. The extraction held 149 capacitors between nets of the two sides: 5.29 fF between LOWP and LOWN, whose columns faced each other 1.48 um apart over the array's height, 0.15 to 0.45 fF from each L plate net of side N to LOWP, 0.25 fF each from MIDN to LOWP and from LOWN to MIDP, and about 0.9 fF from MIDP to side N's bottom plates. With all 149 moved to VSS in a copy of the extracted netlist, the other side's steps equalled the null's, and the flips spread 2 codes (side P 18 and 19, side N 16 and 18).

The fix is a VSS strip between the two LOW columns, drawn as a side of the dummy ring (doc/layout.md). The extraction now has no capacitance between a TOP, MID or LOW node of one side and one of the other (0 fF against the row cross_side_node_coupling, at most 0.1 fF, of signoff/cdac.toml), and 0.91 fF from MIDP to side N's bottom plates, whose effect drops out of the stored code. The bridge testbench at ff_hot with 5 seeds then spread the flips by 2 to 3 codes with bridge_error 0.082 to 0.113 LSB (0.159 LSB before) (`signoff sim signoff/ginkgo.toml bridge --corner ff_hot --samples 5`). The row calibration_flip_spread of that testbench shows the coupling coming back, and cross_side_node_coupling holds the drawing.
