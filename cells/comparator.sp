* StrongARM comparator

.subckt comparator INP INN CLK CAL Q VDDA VSS

* Buffer the clock on VDDA
Xclk1n clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 2 fF on the gate that drives CLK
Xclk1p clkb CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclk2n clki clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 12 fF of tail and precharge gates
Xclk2p clki clkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Switch the tail
Xtail tail clki VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, 1 kohm, 70 mV at 72 uA, so the pair keeps 0.75 V of VGS at ss_cold

* Input pair
Xinp dp INP tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sqrt(2)*3.36 mV um/sqrt(6 um2) = 1.9 mV sigma, gm/ID about 15
Xinn dn INN tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Add integration capacitance
* The MIM units also hold the clock kick of the pair's channel charge (about 10 fC)
* below 1.95 V at ff_hot, which 30 fF of junctions alone did not.
Xcdp dp VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, so phase 1 takes about 2 ns at 36 uA a side
Xcdn dn VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcxp xp VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, 130 fC integrated a side gives 2kT(2ID/gm)/Q = (0.09 mV)^2
Xcxn xn VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Cross-coupled latch
Xlatnp xp xn dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.4 mV sigma, divided by the gain of the integration
Xlatnn xn xp dn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlatpp xp xn VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8.3 mV sigma, acts last, so weighs least
Xlatpn xn xp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Precharge and equalize
* Minimum switches keep clock feedthrough small, and 35 ns of reset leaves them
* ample time. The equalizers stop the rising losing side from kicking the held
* side above VDDA through the latch gate capacitance.
Xprexp xp clki VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprexn xn clki VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpredp dp clki VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpredn dn clki VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xeqx xp clki xn VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xeqd dp clki dn VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Invert the latch outputs
* Skewed low, so neither input of the SR latch fires while both sides still fall together
Xsetn sp xp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsetp sp xp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrstn sn xn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrstp sn xn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold the decision in a NOR latch
Xqn1 Q sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xqn2 Q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xqp1 qmid sn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqp2 Q qb qmid VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqbn1 qb sp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xqbn2 qb Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xqbp1 qbmid sp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqbp2 qb Q qbmid VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer the calibration select on VDDA
* The calibration devices stay last in the cell. Placed ahead of the latch they
* shifted the mismatch values that the older devices draw for each seed.
Xcal1n calb CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static between decisions, so minimum
Xcal1p calb CAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcal2n cali calb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcal2p cali calb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Join the calibration capacitance to dp and dn
* Both halves of each gate are low-Vt. With standard devices the gate is dead
* from 0.8 to 1.1 V at ss_cold (373 kohm at 0.9 V for 1 um), where dp passes
* in mid-window.
Xtgdpn dp cali fdp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at most 26 kohm at ss_cold with its PMOS, 5.5 ns with 212 fF, a quarter of the window
Xtgdpp dp calb fdp VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 long, 64 nA off at ff_hot against 400 nA at 0.35
Xtgdnn dn cali fdn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtgdnp dn calb fdn VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcfdp1 fdp VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 4 x 53 fF, about 300 fF on dp, so phase 1 lasts about 7 ns at 36 uA a side
Xcfdp2 fdp VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcfdp3 fdp VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcfdp4 fdp VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcfdn1 fdn VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcfdn2 fdn VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcfdn3 fdn VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcfdn4 fdn VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Hold the far plates at VDDA in the conversion mode
Xholddp fdp cali VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 10 kohm, refills 212 fF in 2 ns, 1 mV against 64 nA of leakage
Xholddn fdn cali VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator
