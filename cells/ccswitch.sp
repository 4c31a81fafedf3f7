* Compensation bit switch

.subckt ccswitch ON PLATE MID VDDA VSS params: units=1

* One switch serves a whole bit. Every device is the unit switch repeated with m on
* the kit device, which simulated equal to separate unit switches to seven digits;
* mult scales the mismatch draw to that of the repeated devices.

* Invert ON on VDDA
xinvert_n on_bar ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
xinvert_p on_bar ON VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m={units} mult={units}

* Gate of the ground device: on with ON at once, off about half a nanosecond after ON falls.
* A unit that turns off at a trial's pre edge sees MID fall by about 1.1 V in 0.3 ns at the
* same edge; with its ground device off before the link is on, the plate followed MID down
* to -0.11 V. Held on through that edge, the plate stays at VSS while the link takes it
* over. The slow NMOS (0.42/4 um, W/L = 0.1) discharges the ground gate and its own drain
* (about 1.7 fF a unit) in roughly 0.5 ns at ff_hot, longer at ss_cold, which the
* 35 ns of MID reset in a pre cycle absorbs. The PMOS turns the ground device on as
* fast as before.
xslow_n on_gnd on_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
xslow_p on_gnd on_bar VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m={units} mult={units}

* Tie the plate to VSS
* Every NMOS that can leak out of MID has L = 0.3 um, which cuts its off current at ff_hot
* about twenty times against L = 0.15 um. A wider device (1.5 um a unit) held an on plate
* closer to VSS under fast MID edges, but its junction made MID more nonlinear.
xground PLATE on_gnd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}

* Tie the plate to MID
* Minimum devices keep what an off unit adds to MID near 2.7 fF, because the plate node
* and the channel of this gate both load MID then.
xlink_n PLATE on_bar MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
xlink_p PLATE ON MID VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}

.ends ccswitch
