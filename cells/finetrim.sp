* Fine offset trim on TOP, a fraction of one LSB a code

.subckt finetrim TOP F4 F3 F2 F1 F0 RTOP VREF VDDA VSS

* The offset null steps one LSB of the lower part, 1.40 mV at TOP. This trim divides a
* 5-bit binary bank of 5.15 fF units on node X through one unit into TOP:
*   X holds 31 Cu + Cu + C_X,par = 32 Cu + 6 fF = 171 fF
*   one code: 1.6 V Cu / 171 fF = 48 mV on X, times Cu / C_TOP = 5.15 fF / 2.32 pF
*   = 0.107 mV at TOP, 1/13 of the LSB step and about one C_C step of the searches
*   31 codes span 3.3 mV, over two LSB steps, so the search of one code lands inside
* X is reset to VSS with TOP and floats with it, so its charge is set when TOP is.

* Bridge into TOP, one unit
XCX TOP X sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455 $ 5.15 fF, the C_C unit

* Binary bank on X, one instance a unit so that each draws its own mismatch
XF4_0 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_1 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_2 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_3 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_4 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_5 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_6 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_7 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_8 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_9 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_10 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_11 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_12 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_13 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_14 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF4_15 X P4 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF3_0 X P3 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF3_1 X P3 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF3_2 X P3 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF3_3 X P3 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF3_4 X P3 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF3_5 X P3 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF3_6 X P3 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF3_7 X P3 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF2_0 X P2 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF2_1 X P2 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF2_2 X P2 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF2_3 X P2 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF1_0 X P1 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF1_1 X P1 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
XF0_0 X P0 sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455

* Plate drivers on VREF, always on: the bank sits at code 0 outside calibration
* An inverter on VDDA takes the line, an inverter on VREF drives the plate. The largest
* plate, 16 units and about 90 fF, through 1 um of PMOS (about 6 kohm at ss_cold) settles
* in 0.6 ns; the smaller bits use minimum devices.
xinv4_n b4 F4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv4_p b4 F4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrv4_n P4 b4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrv4_p P4 b4 VREF VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3_n b3 F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv3_p b3 F3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrv3_n P3 b3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrv3_p P3 b3 VREF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv2_n b2 F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2_p b2 F2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrv2_n P2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrv2_p P2 b2 VREF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv1_n b1 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1_p b1 F1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrv1_n P1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrv1_p P1 b1 VREF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv0_n b0 F0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv0_p b0 F0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrv0_n P0 b0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrv0_p P0 b0 VREF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Reset X to VSS while TOP is reset
* A minimum NMOS at L = 0.3 um: X sits near VSS whenever it is held, so its off current
* sees almost no drain voltage, and 171 fF through about 10 kohm settles in 2 ns.
xreset X RTOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Wire estimate of X and its bridge, until the block is drawn
cwire_x X VSS 5f

.ends finetrim
