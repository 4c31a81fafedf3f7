# Split DAC

The DAC of each side has three sections of cap_mim_m3_1 units joined by two bridge capacitors. H holds bits 9 to 6 (8, 4, 2 and 1 units) and the sampling unit C_S on TOP. The upper bridge C_BU joins TOP to MID. M holds bits 5 to 3 (4, 2 and 1 units) and the compensation array C_C on MID. The lower bridge C_BL joins MID to LOW, and L holds bits 2 to 0 (4, 2 and 1 units) and one dummy unit on LOW. Every unit is its own instance, so each draws its own mismatch (Design review of the architecture, R10). The top plate (first terminal) of every capacitor is on TOP, MID or LOW.

cells/cdac.sp is written by scripts/gen_cdac.py (`make cdac`). Change the generator, not the netlist.

## Sizes

| Element | Value | Reason |
|---|---|---|
| Unit C | 130 fF, 7.91 um square | The kit's model gives 2 fF/um2 over the drawn side plus 0.15 um. The worst transition (511 to 512) carries 18 unit errors after calibration, and a sigma of 0.47 %·um over the square root of the area keeps three sigma of it inside 0.34 LSB (Design of a 12-bit 1 MSps SAR ADC Based on Capacitor Mismatch Analysis, section 3.1) |
| C_S | two half units of 65 fF | One half goes to VREF and one to VSS after sampling, which cancels the 32 LSB that M, L and the dummy hold while sampling |
| C_BL | (8 C + C_P,LOW) / 7 = 150.6 fF | Makes the lower section weigh one unit on MID. C_P,LOW is 10 fF of wire and 4 fF of reset switch |
| C_BU | (8 C + C_P1 + C_C at code 16) / 7 - C_P2 - 0.6 fF = 168.1 fF | Makes M and the lower section weigh one unit on TOP with C_C at mid-range. The last term comes from the bridge testbench (below) |
| C_C unit | 5.15 fF (1.46 um square), 1, 2, 4, 8 and 16 copies | A step of 3 fF net of its switch, 0.14 LSB of bridge weight, range about +/-2.2 LSB |

C_P1 is the capacitance from MID to ground other than the units. It holds 15 fF of estimated wire, 8 fF of reset switch junctions and the C_C switches at code 16 (16 on at 0.55 fF each and 15 off at 2.70 fF each), 72.3 fF in all. C_P2 is an estimated 2 fF of wire across C_BU. TOP carries 30 fF of estimated wire and each bottom plate 2.5 fF a unit. All of these are estimates until the array is drawn and extracted.

## Block testbench

benches/blocks/cdac.sp steps the bottom plates of side P one group at a time with ideal sources and reads the step of TOP. With the first estimates (C_C unit 3 fF, C_P1 25 fF) it gave these weights at tt (`signoff sim benches/blocks/blocks.toml cdac --corner tt`):

| Bit | 9 | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 | dummy |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Weight, LSB | 512 | 256 | 128 | 64 (reference) | 32.21 | 16.11 | 8.05 | 4.04 | 2.02 | 1.01 | 1.01 |

One LSB moves TOP by 1.445 mV. The lower part weighed 64.45 LSB against bit 6, so the bridge error before calibration was +0.45 LSB. With the present sizes the same testbench gives +2.54 LSB, because C_BU now allows for the 46 fF that the C_C switches add to MID and this testbench ties the off units to MID without switches. The bridge testbench, with the real switches, is the one that sets C_BU.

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

What is left is a dip of about 0.1 V for under 0.3 ns on the plates of units that stay on, while MID falls by a full step in 0.15 ns under its reset. The second attempt shows that it is not the order of switching. The junctions stay below 0.12 V of forward bias, which passes no charge that the bridge weight can see, but the row calibration_plate_floor stays listed as missed. A slower edge on the M and L drivers during calibration, or a stronger plate pull-down that does not load MID, are the ways left open.

### Stored code 17 at tt

With the switch residues estimated as above, the nominal bridge testbench at tt stored 17 on both sides (flips 23 and 11). After the change below it stores 16 (flips 21 and 10), and in the sign-off run with mismatch it stores 16 at tt, 14 or 15 at ss_cold and 18 or 19 at ff_hot (README.md). C_BU was made 0.6 fF smaller, about 1.5 steps of bridge weight, so that the stored code at tt is 16 (Design review of the architecture, R9). The drawn array will need the same correction from the extracted C_P1 and C_P2.
