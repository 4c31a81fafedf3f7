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

* Reset MID to VCM, VSS or VREF
xmid_cm MID RMCM VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid_lo MID RMLO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmid_hi MID mid_hi_bar VREF VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Reset LOW to VSS or VREF
xlow_lo LOW RLLO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_hi LOW low_hi_bar VREF VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends topreset
