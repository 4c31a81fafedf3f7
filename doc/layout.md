# DAC array layout

The DAC array of both sides is one hard layout of 130 cap_mim_m3_1 units, drawn by layout/cdac.py on klayout.db into build/layout/cdac.gds. The script reads the instances, their nets and their sizes from cells/cdac.sp each time it runs. When the bridges are resized you rerun it, and nothing else changes. With the bridges of cells/cdac.sp now (9.189 and 9.240 um upper, 8.337 and 8.365 um lower) it measures 125.40 x 107.71 um.

![DAC array](cdac_layout.png)

Every unit is a square of capm over its own met3 bottom plate. The plate extends 0.14 um beyond capm on three sides and 0.45 um on the bottom side, where it carries a via2 to its bottom-plate track. A met4 pad 0.35 um inside capm carries the via3 array of the top plate. Drawn sizes are the schematic's rounded to the 5 nm grid (7.910 um for 7.912 um), which is 0.05 % of a unit.

## Placement

The active units sit on a grid of 12 columns and 9 rows. The columns are 9.39 um apart (capm 1.48 um apart) and the rows 9.70 um apart (1.79 um, which includes the tab). Each column is one top-plate net. From the centre outwards the columns are:

| Columns, pitches from the centre | Net | Contents |
|---|---|---|
| +-0.5 | TOPP | H9P, H8P, H7P, H6P, SAP, SBP |
| +-1.5 | MIDP | M5P, M4P, M3P, C_BU of P, C_C block of P |
| +-2.5 | LOWP | L2P, L1P, L0P, DP, C_BL of P |
| between | VSS | A 2 um strip of dummies, 1.48 um from both LOW columns |
| +-3.5 | LOWN | L2N, L1N, L0N, DN, C_BL of N |
| +-4.5 | MIDN | M5N, M4N, M3N, C_BU of N, C_C block of N |
| +-5.5 | TOPN | H9N, H8N, H7N, H6N, SAN, SBN |

Every group of two or more units is placed in pairs that are point-symmetric about the array's centre, a unit at (x, y) and its partner at (-x, -y). Its centroid is therefore the centre, and a linear gradient in any direction moves no group of either side. The single units (H6, M3, L0 and the dummy unit D) sit in the centre row or next to it. SA and SB sit in rows 0 and 1 of the same TOP column (next section), so the centroid of C_S lies half a row above the centre. C_S sets the offset after sampling, not the linearity. The N side is the mirror image of the P side in x, with its columns one section further out, so the two LOW columns face each other across a VSS strip (below). The inside of every left-half column (its tracks and spine) is mirrored too, which makes the drawing symmetric about the centre line. The C_C columns are the exception described below.

The bridges sit in the centre row, each in the column of its bottom-plate net. Its top plate is reached by a met4 finger from the neighbouring column of its top net. A bridge larger than a unit grows towards that neighbour, whose centre-row slot holds a dummy that shrinks by as much, and the centre row is made taller by the largest growth (1.37 um now). A bridge may be up to 3 um larger than a unit. Beyond that the script stops with an error.

### C_C block

Each side's C_C block fills the lower four slots of one MID column. It is 3 sub-columns by 11 rows of the 1.455 um unit, 3.225 um apart across and 3.555 um apart up, so it spans the whole column. The third sub-column is the first turned over, which makes the block common-centroid about its own middle, with C0 at the exact centre.

| Row of the block, from the bottom | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Sub-column 0, beside the TOP column | dummy | C4 | C2 | C4 | C4 | C4 | C4 | C4 | C2 | C4 | C4 |
| Sub-column 1 | C1 | C3 | C3 | C3 | C3 | C0 | C3 | C3 | C3 | C3 | C1 |
| Sub-column 2, beside the LOW column | C4 | C4 | C2 | C4 | C4 | C4 | C4 | C4 | C2 | C4 | dummy |

The two dummies are shorted to MID. They sit in the corners beside the C1 units, so that each C1 unit faces one C4 unit and C0 faces two.

A C_C column is laid out from its TOP side on both sides of the array, so the N block is the P block moved, not mirrored. The met4 row strips join the pads of each block row, and met4 covers the pads of every sub-column up the whole block. Above the middle sub-column this cover is the column spine, which continues up to the strap. Every unit therefore has the same MID over its tab.

### H groups

Each H unit has the same surroundings, so that each group's extracted capacitance is its unit count times one unit. The TOP columns of side P hold these units (side N holds the same, with column +5.5 as column -0.5 and column -5.5 as column +0.5).

| Row | Column -0.5 | Column +0.5 |
|---|---|---|
| 4 | H8 | H9 |
| 3 | H9 | H7 |
| 2 | H9 | H8 |
| 1 | SB | H9 |
| 0 | SA | VSS dummy, narrowed for C_BU |
| -1 | H9 | H6 |
| -2 | H8 | H9 |
| -3 | H7 | H9 |
| -4 | H9 | H8 |

No H unit faces a MID plate. SA and SB take the two slots beside the MID dummies of the C_C column, and the other MID columns hold VSS dummies. The outer MID line of the C_C channels runs 0.46 um from the plates of the four H units beside the C_C block and puts 0.17 to 0.32 fF of MID on each. Their pairs are two of H9, one of H8 and one of H7, so that MID reaches the groups in proportion at codes 511 and 255.

The lanes of the H groups lie side by side next to the spine, with a lane of the whole height at each end. A lane picks up capacitance to TOP where it crosses a row gap, so every group's lanes cross five row gaps for each of its units. H9 has two lanes in each TOP column, and the H9 and H8 lanes run from the gap under the top dummy row to the bottom. The H7 lanes start at their units, in rows r and -r, which add up to ten gaps. The H6 lane rises past its unit to the tab of the centre row, which makes five. Above a shorter lane a VSS filler runs up to the met2 line of the top dummies, so every H lane has a neighbour on both sides over its whole height. The lanes are counted from the edge of the column away from the spine, lane i at 0.25 + 0.5 i um.

| Lane | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| Column with C_S (-0.5 and +5.5) | | SA | H9 | H9 | H8 | H7 | SB |
| Column with H6 (+0.5 and -5.5) | VSS | H9 | H9 | H8 | H7 | H6 | VSS |

The SA, SB and VSS lanes at the ends run the whole height. The M lanes of the C_C block take lanes 13 and 14 of column -0.5 and lanes 0 and 1 of column +5.5.

## Dummies

A ring of VSS dummies surrounds the active grid with the same 1.48 um and 1.79 um gaps as between units, so every active unit sees the same neighbours. The side and top dummies are 2 um wide, because only their facing edge matters. The bottom row is as tall as the channel described below (5.80 um for 14 rungs) and covers it. The ring's plates are tied by via3 to a met4 VSS strip along the sides and bottom. The top dummies are tied through a met2 line under their tabs, because the column spines rise between their pads.

Free grid slots hold inner dummies. A slot with no bottom-plate track below it is shorted to its column's net (both plates), otherwise it is tied to VSS so that it shields the tracks under it. The C_C columns short all of theirs to MID, so that no VSS track has to cross the C_C block. The other MID columns tie all of theirs to VSS, because each of them faces H units. LVS drops all dummies because both plates are on one net.

A VSS strip separates the two sides where their LOW columns meet, on both halves of the array. It is drawn like a side of the ring: a 2 um dummy in every row, in the bottom row and in the top row, each tied by via3 to one met4 line that runs from the bottom strip up to the top dummies, under the straps. The N columns sit 3.48 um further out to make room for it. Without it LOWP and LOWN faced each other 1.48 um apart over the whole height, with 5.3 fF between them, and each LOW column also faced the other side's L plates and lower bridge. A calibration swings one side's LOW and MID while the other side floats, so at ff_hot without mismatch the other side's TOP moved by +0.172 mV in search A and -0.177 mV in search B against the offset null, which spread the two flips (doc/dac.md, Coupling between the two sides). The extraction now has no capacitance between a TOP, MID or LOW node of one side and those of the other (row cross_side_node_coupling).

## Tracks

Top plates are joined on met4 only. Each column has a 1.4 um spine over its units, which rises through the top dummy row to its own strap. In a TOP column the spine also crosses the gap below the lowest unit and stops 0.4 um short of the bottom ring's met4, so that the units of the bottom row see the same spine as the others. The spine of a C_C column is as wide as a C_C pad (0.755 um). The six straps are nested U shapes above the array, the innermost columns lowest. A 0.3 um VSS shield line runs between every two straps, so that straps of different nets and sides do not couple. The TOP and LOW straps are 0.5 um wide. The MID straps are 0.3 um wide and 0.4 um from their shields, which lowers what MID carries. Each shield drops to a top dummy's pad. The bridges' bottom plates are joined to their column spines by via3 on a tab above and below the bridge.

Bottom plates are joined on met2 lanes of 0.14 um, which run down under their own column and widen only at vias. A lane runs under the column's own units and plates, which shield it from met4. Where it crosses a row gap, the spine above it is its own section's top net. The spine sits over lane positions that no lane uses. In the TOP columns the lanes are laid out as described under H groups. In the other columns they run in the middle of the column, away from foreign neighbours. Lanes of one net in several columns are joined by met1 rungs under the bottom dummy row. One lane of each net continues to the bottom edge, where its port label is.

The M units above a C_C block keep their lanes out of it. Below the lowest M unit both lanes turn on met2 into the two free lanes of the neighbouring TOP column nearest to the block, and run down under its H units. The lane that turns higher takes the farther lane, so the two do not cross.

| Port | Layer | Place |
|---|---|---|
| TOPP, MIDP, LOWP, TOPN, MIDN, LOWN | met4 | left end of its strap, reached from above |
| 36 bottom-plate nets | met2 | bottom edge |
| VSS | met4 | left side of the ring |

### C_C channels

An off C_C unit ties its bottom plate to MID through its switch (cells/ccswitch.sp), and an on unit ties it to VSS. Any capacitance between the plates of two bits therefore loads MID only while one of them is on and the other off, which makes the step depend on the code. A capacitance from one bit's plate to VSS or to MID only changes that bit's own step. So every C_C trunk runs between a VSS line and a MID line, and never beside another bit's plate, trunk or stub.

The block has four channels of met2 lines. Each line is 0.14 um wide. The VSS lines sit 0.25 um inside the plate edges, so every plate sees a VSS line under both of its sides. The lines of a channel are 0.495 um apart.

| Channel | Lines, from the TOP side |
|---|---|
| Beside the TOP column | MID, C4 of sub-column 0, VSS |
| Between sub-columns 0 and 1 | VSS, C2, MID, C0, VSS |
| Between sub-columns 1 and 2 | VSS, C3, MID, C1, VSS |
| Beside the LOW column | VSS, C4 of sub-column 2, MID |

Each unit reaches its trunk from a via2 0.6 um inside its tab, by a met1 stub 0.5 um below the via2 that passes under the VSS line. The C2 units of sub-column 2 reach their trunk by a met1 link 1 um below the via2, which runs between the rows of the middle sub-column. The two C4 trunks are joined by a met1 link below the block, and only the one beside the LOW column goes on to the port. Two bits meet only where one of these crosses a trunk. The C2 links cross C3, C1 and C0, the stub of the C1 unit in row 0 crosses C3, and the C4 link crosses the four other trunks, each over 0.036 um2.

The VSS lines are tied to the tab of the bottom dummy. The MID lines are joined by a met2 bus above the block, which is fed from the tab of the MID dummy in the centre row. All lines run down to the bottom dummy's tab, so the trunks stay shielded where they cross the rungs.

Equal spacing still leaves each bit a little off its share of the units. Every trunk also sees the substrate, the bottom dummy and the rungs, C2 and C4 have their links, and the outer sub-columns face the plates of the neighbouring columns. Each trunk is therefore moved towards its MID line or its VSS line by the amount in TRUNK_TRIM (C4 20 nm, C3 -100 nm, C2 120 nm, C1 20 nm, C0 75 nm, towards MID when positive). These values come from fits of the weights that the C_C step bench prints at tt. They bring the steps of all bits, per unit, within 5 % of each other on both sides (0.121 to 0.128 LSB at tt).

## Commands and results

| Step | Command | Result | Time |
|---|---|---|---|
| Draw | `make layout` | 130 units, 36 inner dummies, 125.40 x 107.71 um | 0.4 s |
| Extract while working | `signoff extract signoff/cdac.toml cdac` | circuits match, build/extracted/cdac.spice | 1.4 s |
| DRC, LVS and extraction | `signoff run signoff/cdac.toml --only drc,lvs,pex` | drc: no violation in the KLayout deck and Magic's full rules; lvs: 130 devices and 43 ports match; cdac.area_um2 = 13507 | 5.6 s |
| C_C step bench | `signoff sim signoff/cdac.toml cdac --corner tt` | see below | 18 s |
| H group bench | `signoff sim signoff/cdac.toml hgroups --corner tt` | doc/dac.md, The H groups are not binary on the drawn array | 3 s |
| Planted fault | `signoff run signoff/cdac.toml --only faults` | caught by lvs | 4.2 s |
| Plot | `make layout-plot` | doc/cdac_layout.png, 58 kB | 0.6 s |

The targets run `$PYTHON_EXE`, or /opt/eda/bin/python3 when it is unset, because klayout.db and klayout.lay come with that interpreter.

The C_C step bench gives these figures on the extracted array, once at each corner, with the bridges of cells/cdac.sp named above.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cc_step_lsb (limit 0.25 LSB) | 0.163 | 0.206 | 0.128 |
| Largest step, side P | 0.160 LSB, codes 0 to 1 | 0.204 LSB, codes 0 to 1 | 0.128 LSB, codes 23 to 24 |
| Largest step, side N | 0.163 LSB, codes 0 to 1 | 0.206 LSB, codes 0 to 1 | 0.121 LSB, codes 0 to 1 |
| balance_code_p and _n | 19.85 and 19.61 | 18.76 and 18.98 | 21.48 and 20.06 |
| weight_error_code16_p and _n, LSB | 0.457 and 0.430 | 0.441 and 0.480 | 0.426 and 0.321 |

The weight falls at every code on both sides and at every corner, and cc_step_lsb is met at all three. The largest step lies where the schematic has it (codes 0 to 1), or, on side P at ff_hot, at codes 23 to 24 within 0.003 LSB of that step. The balance codes lie 18.8 to 21.5 codes from the bottom of the range at every corner, which leaves the calibration its margin on both sides of them. These figures come from `signoff sim signoff/cdac.toml cdac --corner tt` (and ss_cold, ff_hot) on the array as drawn now, with the H groups of the next sections and the bridges of cells/cdac.sp named above.

The extraction gives these capacitances, in fF. Ground means VSS and the substrate together.

| Net | Side P | Side N |
|---|---|---|
| TOP to ground | 14.7 | 43.5 |
| TOP to MID, beside C_BU | 11.8 | 12.0 |
| MID to ground | 39.0 | 52.8 |
| MID to LOW, beside C_BL | 10.1 | 10.0 |
| LOW to ground | 32.9 | 38.8 |
| LOWP to LOWN | 0 (5.3 before the VSS strip) | |
| MID to the other side's bottom plates | 0.91 | 0.00 |
| MID to the M bottom plates | 42.1 | 43.0 |
| C_P1, from the bench | 128.9 | 142.3 |
| C_P2, from the bench | 11.8 | 12.0 |

The top plate to bottom plate capacitance that Magic adds to each unit (about 5.7 fF for a 130 fF unit, from the pad over the plate) scales with the units and moves no weight. It is 40 fF of the 42 fF between MID and the M bottom plates, and the M lanes add the rest. The LOW and bridge figures match between sides within 6 fF, which is what the uncalibrated lower bridge needs. The 0.91 fF between MIDP and side N's bottom plates is where the MID lines of side P's C_C channels cross the met1 rungs of side N under the bottom dummy row. Side N's plates swing the opposite way in search A and in search B, so this moves side P's TOP up in one search and down in the other, by about 0.08 mV at ff_hot. It spreads side N's two flips by about that much and drops out of their mean, which is the stored code. Stopping the MID lines above the rungs took it to 0.02 fF but raised the C_C step at tt from 0.163 to 0.222 LSB, because the trunk trims are fitted to the channel as drawn, so it is left. The C_C step bench prints it as cdac.cross_side_plate_ff (0.909 fF at tt). MID and TOP differ more between sides, because the N straps are longer. MID to VSS is 14 fF higher on side N, which is what the longer MIDN strap adds. The calibration absorbs MID, and TOP only scales the gain of its side.

The C_C channels put about 8 fF more on MID to ground than the earlier drawing and about 21 fF more between MID and the C_C plates. This is the price of shielding every trunk. At about 23 fF a LSB it lowers the weight at every code by about 1.3 LSB, which the upper bridge has to make up.

The C_C plate nets of each side couple as follows, equal within 0.01 fF on both sides. Most of what is left is between neighbouring plates of the block, 1.5 um apart.

| Bits | 3 and 4 | 2 and 4 | 2 and 3 | 1 and 4 | 0 and 3 | 1 and 3 | 0 and 4 | 1 and 2 | 0 and 2 | 0 and 1 |
|---|---|---|---|---|---|---|---|---|---|---|
| Coupling, fF | 1.06 | 1.02 | 0.75 | 0.67 | 0.32 | 0.30 | 0.21 | 0.15 | 0.06 | 0.03 |

A coupling from a higher bit to each lower bit in proportion to the lower bit's units would move no step. The couplings of C1 and C2 to C4 are larger than that, and the couplings together change a step by at most 0.84 fF (codes 23 to 24 and 7 to 8), about 0.036 LSB at tt.

Each bit's plate net carries this much to MID and to ground, side P, in fF.

| Bit | Units | To MID | To ground | To other bottom plates and TOP |
|---|---|---|---|---|
| C4 | 16 | 12.9 | 17.3 | 1.7 |
| C3 | 8 | 6.7 | 8.8 | 0.0 |
| C2 | 4 | 5.4 | 6.5 | 0.0 |
| C1 | 2 | 4.9 | 5.2 | 0.0 |
| C0 | 1 | 2.8 | 2.9 | 0.0 |

A bit's step grows with its capacitance to MID and shrinks with its capacitance to ground. The table does not give the step itself, because the switch and the unit's own plate add to it as well. The bench shows that the steps are in proportion to the units.

To check a resize, you can draw the array from a netlist with 10.2 um upper and 7.5 um lower bridges. It passes DRC and LVS at 125.40 x 108.67 um. With the largest bridge that the script accepts (10.91 um, 3 um over a unit) the array is 109.38 um tall.

## Substrate

The substrate under the array is tied to VSS by two p+ taps (tap, psdm, licon, li1, mcon, met1 and via1) under the met2 VSS line that joins the top dummies, one at each side. Without them the extraction put the capacitance of every net to the substrate on a floating node.

## Planted fault

tests/faults/layout_unit_on_neighbour_track.patch lands the via2 of XH8P_0 on the H9P lane of the same column. After `make layout`, LVS finds nine H9P units and three H8P units and fails, which the faults check confirms.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| 26 met4 spacing errors in the C_C block | The tie of a shorted C_C dummy was narrower than its pad and left 0.08 um notches | The tie has the pad's width |
| Met4 spacing errors between the middle C_C pads and the spine | The spine started 0.195 um from the pads | The spine of a C_C column is exactly as wide as the pads it covers |
| Off-grid shapes in Magic's read | The tie of a shorted C_C dummy was centred on a 1.455 um unit and left the 5 nm grid | Every via and tie is snapped to the grid |
| MID to LOW coupling of 12.3 fF on P against 18.2 fF on N | With LOW in the centre and at the edge, the nested LN and MN straps ran side by side for 85 um | The columns were reordered so that the LOW pairs are neighbours, and VSS shields were put between the straps (11.3 and 11.6 fF now) |
| C_C steps of the extracted array out of order, up to 1 LSB | Three lanes of different bits ran 0.5 um apart under each sub-column and gave 10 fF between C4 and C2 | One thin trunk a bit in the plate-free gaps, with the M lanes between them. The largest coupling between two bits fell from 10.2 to 2.6 fF |
| C_C step of 0.305 LSB at tt, and the weight rising at four codes | The trunks of C0, C1 and C3 still ran side by side, with 1.7 and 1.6 fF from C0 to C1 and C3, against a step of about 3 fF. A fit of the weights also gave C3 an 8 % larger and C0 a 24 % smaller step per unit than C1 and C2 | The channels, trims and block described above. 0.165 LSB at tt and 0.209 LSB at ss_cold now |
| The substrate capacitance of every net went to a floating node, untied_substrate, which joined the nets to each other in series | The array had no substrate contact, so Magic found no net for the substrate | Two p+ substrate taps under the top VSS line, at the sides of the array, tie the substrate to VSS |

### Attempts on the C_C step

The table lists each drawing of the C_C block that was extracted and simulated at tt. The per-unit steps come from a least-squares fit of the 32 weights that the bench prints to one step a bit and one term a pair of bits.

| Drawing | Largest coupling between two bits | C_P1, P and N | Largest step at tt | Per-unit step, bits 0 to 4, side P |
|---|---|---|---|---|
| Trunks in the plate-free gaps, M lanes between them | 2.6 fF | 97 and 110 fF | 0.305 LSB, codes 23 to 24 | 0.100, 0.133, 0.131, 0.143, 0.130 LSB |
| A VSS and a MID line beside every trunk, the M lanes in the channel beside the TOP column, 2.935 um sub-column pitch | 1.25 fF | 135 and 148 fF | 0.250 LSB on side P, none on side N, whose weight stayed below 64 LSB | 0.112, 0.114, 0.103, 0.125, 0.111 LSB |
| The M lanes in free lanes of the TOP column, 3.225 um pitch, the C4 rung replaced by a link | 1.06 fF | 125 and 139 fF | 0.292 LSB, codes 23 to 24 | 0.103, 0.110, 0.101, 0.124, 0.112 LSB |
| Met4 over the pads of all three sub-columns | 1.06 fF | 129 and 143 fF | 0.271 LSB, codes 23 to 24 | 0.102, 0.111, 0.106, 0.124, 0.117 LSB |
| The VSS lines 0.5 um inside the plate edges | 1.37 fF | 127 and 140 fF | 0.302 LSB, codes 23 to 24 | 0.095, 0.106, 0.103, 0.121, 0.115 LSB, not kept because C2 and C1 came closer to the C4 plates |
| Trunks trimmed towards MID or VSS | 1.06 fF | 130 and 144 fF | 0.165 LSB, codes 1 to 2 | 0.117, 0.119, 0.118, 0.119, 0.118 LSB |
| The dummies moved to the block corners, trims set again | 1.06 fF | 130 and 143 fF | 0.158 LSB, codes 23 to 24 | 0.117, 0.118, 0.118, 0.119, 0.118 LSB |

The last drawing is the one described above. With the larger bridges of cells/cdac.sp now, its largest step is 0.164 LSB at tt. The bottom row was then cut to the rung channel and the MID straps narrowed, which took 2.2 fF off C_P1 of side P and 3.5 fF off side N, and moved no largest step by more than 0.005 LSB.
