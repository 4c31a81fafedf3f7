* Bootstrapped sampling switch

.subckt bootstrap VIN SAMPLE H9 H8 H7 H6 SA SB VDDA VSS

* Delay SAMPLE through a tapped chain
* Even taps are high while tracking. At turn-off the bottom plate is pulled down first
* (tap 0), which carries the boosted gate down to one boost voltage, then the kick lets go
* and the pass gate is pulled up (tap 3), and the gate pull-down starts last (tap 8). At
* turn-on the order is reversed, and the bottom plate stays at VSS until the gate has
* shared its charge with the capacitor (tap 8), so it does not dip below VSS.
* Every node carries 2 um2 of NMOS and of PMOS gate. The slow edges keep the Miller
* overshoot of each stage near 20 mV, which matters because VDDA is 1.89 V at ff_hot.
xload_input_n VSS SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_input_p VDDA SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_bar_n sample_bar SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_bar_p sample_bar SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_bar_n VSS sample_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_bar_p VDDA sample_bar VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_tap0_n tap0 sample_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_tap0_p tap0 sample_bar VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tap0_n VSS tap0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_tap0_p VDDA tap0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_tap1_n tap1 tap0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_tap1_p tap1 tap0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tap1_n VSS tap1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_tap1_p VDDA tap1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_tap2_n tap2 tap1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_tap2_p tap2 tap1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tap2_n VSS tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_tap2_p VDDA tap2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_tap3_n tap3 tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_tap3_p tap3 tap2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tap3_n VSS tap3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_tap3_p VDDA tap3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_tap4_n tap4 tap3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_tap4_p tap4 tap3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tap4_n VSS tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_tap4_p VDDA tap4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_tap5_n tap5 tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_tap5_p tap5 tap4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tap5_n VSS tap5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_tap5_p VDDA tap5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_tap6_n tap6 tap5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_tap6_p tap6 tap5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tap6_n VSS tap6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_tap6_p VDDA tap6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_tap7_n tap7 tap6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_tap7_p tap7 tap6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tap7_n VSS tap7 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_tap7_p VDDA tap7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_tap8_n tap8 tap7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_tap8_p tap8 tap7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_tap8_n VSS tap8 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_tap8_p VDDA tap8 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold the bottom plate, NAND of taps 0 and 8
xhold_a_n bottom_hold tap8 hold_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_b_n hold_stack tap0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_a_p bottom_hold tap8 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_b_p bottom_hold tap0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_hold_stack VSS hold_stack VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_hold_n VSS bottom_hold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_hold_p VDDA bottom_hold VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Kick the pass gate, NOR of taps 3 and 5
xkick_a_n kick tap3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_b_n kick tap5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_a_p kick_stack tap3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick_b_p kick tap5 kick_stack VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_kick_stack VSS kick_stack VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_kick_n VSS kick VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_kick_p VDDA kick VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Release the gate, NOR of taps 2 and 8
xrelease_a_n release tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_b_n release tap8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_a_p release_stack tap2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_b_p release tap8 release_stack VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_release_stack VSS release_stack VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_release_n VSS release VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_release_p VDDA release VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Store the boost
* About 0.25 pF of PMOS in inversion (30 um2), about nine times the load on the gate node,
* puts the gate 0.9 VDDA above a low input and 0.78 VDDA above 1.7 V. More boost leaves
* no room under 1.95 V at ff_hot for the turn-off transient.
xboost boost_top boost_bottom boost_top boost_top sky130_fd_pr__pfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Charge the capacitor while holding
xcharge boost_top gate VDDA boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The reset outweighs the input device twenty times, so at turn-off the bottom plate
* falls to within 0.05 V of VSS before the pass gate lets go.
xbottom_reset boost_bottom bottom_hold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Place the capacitor between VIN and the gate
xpass gate pass_gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbottom_input VIN gate boost_bottom VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Tie the pass gate to the capacitor bottom
* Both NMOS sit in an isolated p-well tied to boost_bottom, so the gate node never stands
* more than one boost voltage above their body. The follower is weak so that the pull-up
* can turn the pass device off before the gate is pulled down.
xpass_on pass_gate gate boost_bottom boost_bottom sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_kick pass_gate kick boost_bottom boost_bottom sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass_up pass_gate kick VDDA boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull the gate down through a guarded cascode
* The cascode source is lifted to VDDA while tracking, so the cascode sees the boosted
* gate less VDDA (1.3 V at ff_hot) instead of 2.0 V. Its isolated p-well follows its source.
xcascode gate VDDA guard guard sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpulldown guard release VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xguard_up guard release VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Model the boosted n-well
xwell_top VSS boost_top sky130_fd_pr__model__parasitic__diode_pd2nw area=60 perim=32

* Add wire and well estimates
* The isolated p-wells are fixed capacitors (0.45 fF/um2) because the kit's p-well to
* deep n-well diode stalls the trapezoidal time step in this cell.
cwire_gate gate VSS 15f
cwire_top boost_top VSS 3f
cwell_bottom boost_bottom VDDA 6f
cwell_guard guard VDDA 5f

* Sample the six groups, 1 um a unit of 130 fF
xswitch_h9 VIN gate H9 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_h8 VIN gate H8 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_h7 VIN gate H7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_h6 VIN gate H6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_sa VIN gate SA VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswitch_sb VIN gate SB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bootstrap
