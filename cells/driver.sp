* Bottom-plate driver

.subckt driver IN EN OUT VREF VDDA VSS params: size=1

* Scale the output stack with the load
* Two 1.5 um PMOS in series give about 6.7 kohm a unit of 130 fF at ss_cold (tau 0.9 ns,
* 28 tau in 25 ns).
.param wide_p = {max(0.42, 1.5*size)}
.param wide_n = {max(0.42, 0.5*size)}

* Invert data and enable on VDDA
xpre_n data_bar IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre_p data_bar IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_n enable_bar EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenable_p enable_bar EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the plate from VREF and VSS
* The enable devices sit next to OUT, so a data edge never reaches a plate that is tracking.
xdata_p high data_bar VREF VDDA sky130_fd_pr__pfet_01v8 w={wide_p} l=0.15 ad={wide_p*0.29} as={wide_p*0.29} pd={2*wide_p+0.58} ps={2*wide_p+0.58}
xgate_p OUT enable_bar high VDDA sky130_fd_pr__pfet_01v8 w={wide_p} l=0.15 ad={wide_p*0.29} as={wide_p*0.29} pd={2*wide_p+0.58} ps={2*wide_p+0.58}
xgate_n OUT EN low VSS sky130_fd_pr__nfet_01v8 w={wide_n} l=0.15 ad={wide_n*0.29} as={wide_n*0.29} pd={2*wide_n+0.58} ps={2*wide_n+0.58}
xdata_n low data_bar VSS VSS sky130_fd_pr__nfet_01v8 w={wide_n} l=0.15 ad={wide_n*0.29} as={wide_n*0.29} pd={2*wide_n+0.58} ps={2*wide_n+0.58}

.ends driver
