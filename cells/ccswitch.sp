* Compensation bit switch

.subckt ccswitch ON PLATE MID VDDA VSS params: units=1

* One switch serves a whole bit. Every device is the unit switch repeated with m on
* the kit device, which simulated equal to separate unit switches to seven digits;
* mult scales the mismatch draw to that of the repeated devices.

* Invert ON on VDDA
xinvert_n on_bar ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
xinvert_p on_bar ON VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m={units} mult={units}

* Slow node: high with ON at once, low about a nanosecond after ON falls
* A unit that turns off at a trial's pre edge sees MID fall by about 1.1 V in 0.3 ns at the
* same edge, so its plate is held at VSS and its link kept open until MID has fallen.
* The slow NMOS (0.42/4 um, W/L = 0.1) discharges this node in roughly 1 ns at ff_hot and
* tt and 1.1 ns at ss_cold, which the 35 ns of MID reset in a pre cycle absorbs. Its gate
* charge lifts the node about 0.4 V above VDDA as ON falls.
xslow_n slow on_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
xslow_p slow on_bar VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m={units} mult={units}

* Close the link, then open the ground device one gate later
* A link that closed with ON took C x V_MID out of MID through the bit's plates, which the
* ground device still held at VSS: 89 fC for 16 units at MID = 1.13 V at a pre edge of
* search A, which left MID 0.1 V under VSS at ff, 85 C and 1.71 V. A ground device that
* weakened with a slow gate let the plate float while MID was still falling at ss_cold. The
* two inverters switch both at full swing from the slow node, the link first, so the plate
* is never left floating. When ON rises the link opens first and the ground device
* closes one gate later.
xlink_gate_n link_on slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
xlink_gate_p link_on slow VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m={units} mult={units}
xground_gate_n on_gnd link_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
xground_gate_p on_gnd link_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m={units} mult={units}

* Tie the plate to VSS
* Every NMOS that can leak out of MID has L = 0.3 um, which cuts its off current at ff_hot
* about twenty times against L = 0.15 um. A wider device (1.5 um a unit) held an on plate
* closer to VSS under fast MID edges, but its junction made MID more nonlinear.
xground PLATE on_gnd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}

* Tie the plate to MID
* Minimum devices keep what an off unit adds to MID near 2.7 fF, because the plate node
* and the channel of this gate both load MID then.
xlink_n PLATE link_on MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
xlink_p PLATE on_gnd MID VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}

.ends ccswitch
