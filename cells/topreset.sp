* Top, middle and low node resets

.subckt topreset TOP MID LOW RTOP RMCM RMLO RMHI RLLO RLHI VCM VREF VDDA VSS

* Invert the VREF lines on VDDA
xmid_hi_inv_n mid_hi_bar RMHI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmid_hi_inv_p mid_hi_bar RMHI VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_hi_inv_n low_hi_bar RLHI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_hi_inv_p low_hi_bar RLHI VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset TOP to VCM
* At VCM a regular NMOS gives 44 kohm um at ss_cold and a PMOS far more, so a
* low-threshold NMOS is used. Its 7 kohm um gives 290 ohm at ss_cold, which keeps the
* tracking time constant under 2 ns with the sampling switches. L = 0.25 um leaks six
* times less than L = 0.15 um at ff_hot for the same on-resistance.
xtop TOP RTOP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Slow the turn-on of the VSS resets
* A calibration trial drops the lower plates and turns these resets on at one edge.
* Turned on at once, the reset pulled MID on top of the plates' own fall, MID fell a
* full step in 0.2 ns and overshot below VSS, and the plates of on C_C units dipped to
* -0.11 V at tt. A 2 um feed device gives the gate a 2 ns rise, while turn-off stays fast.
xmid_lo_inv_n mid_lo_bar RMLO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmid_lo_inv_p mid_lo_bar RMLO VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmid_lo_off mid_lo_gate mid_lo_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmid_lo_on mid_lo_gate mid_lo_bar mid_lo_feed VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmid_lo_feed mid_lo_feed VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 60 kohm into 8 fF of gate
xlow_lo_inv_n low_lo_bar RLLO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_lo_inv_p low_lo_bar RLLO VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_lo_off low_lo_gate low_lo_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_lo_on low_lo_gate low_lo_bar low_lo_feed VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_lo_feed low_lo_feed VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reset MID to VCM, VSS or VREF
* The VREF switches are high-threshold PMOS. Their off gate sits at VDDA, only 0.11 V
* above VREF at 1.71 V, where a regular 5 um PMOS leaked 11 nA at ff and 85 C.
xmid_cm MID RMCM VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid_lo MID mid_lo_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmid_hi MID mid_hi_bar VREF VDDA sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.8 kohm at ss_cold, 1 pA of channel leakage at ff, 85 C, 1.71 V

* Reset LOW to VSS or VREF
xlow_lo LOW low_lo_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_hi LOW low_hi_bar VREF VDDA sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends topreset
