reset switch settling, on-resistance and leakage

.include ../../cells/topreset.sp

* Apply supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vref}
vcm vcm 0 {vcm}

* Set the settling band, 0.05 LSB of a full VREF step
.param band={0.05*vref/1024}
.param edge=1.1e-9

* Drive the reset line through a kit buffer, high from 1 ns
vreset_in reset_in 0 pwl(0 0 1n 0 1.15n {vddd})
xbuffer_reset reset_in 0 0 vddd vddd reset sky130_fd_sc_hd__buf_2

* Settle each node from the ends of its range
* TOP carries 2.2 pF, MID 1.2 pF and LOW 1.1 pF.
* Start TOP at 1.55 V and MID at 1.54 V for VCM, LOW at 1.68 V for VSS
xcase_a top_a mid_a low_a reset reset 0 0 reset 0 vcm vref vdda 0 topreset
xload_top_a top_a 0 sky130_fd_pr__cap_mim_m3_1 w=33.0 l=33.0
xload_mid_a mid_a 0 sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xload_low_a low_a 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
* Start TOP at 0.05 V and MID at 0.06 V for VCM, LOW at -0.08 V for VREF
xcase_b top_b mid_b low_b reset reset 0 0 0 reset vcm vref vdda 0 topreset
xload_top_b top_b 0 sky130_fd_pr__cap_mim_m3_1 w=33.0 l=33.0
xload_mid_b mid_b 0 sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xload_low_b low_b 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
* Start MID at 1.54 V for VSS
xcase_c top_c mid_c low_c 0 0 reset 0 0 0 vcm vref vdda 0 topreset
xload_top_c top_c 0 sky130_fd_pr__cap_mim_m3_1 w=33.0 l=33.0
xload_mid_c mid_c 0 sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xload_low_c low_c 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
* Start MID at 0.06 V for VREF
xcase_d top_d mid_d low_d 0 0 0 reset 0 0 vcm vref vdda 0 topreset
xload_top_d top_d 0 sky130_fd_pr__cap_mim_m3_1 w=33.0 l=33.0
xload_mid_d mid_d 0 sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xload_low_d low_d 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
.ic v(top_a)=1.55 v(mid_a)=1.54 v(low_a)=1.68 v(top_b)=0.05 v(mid_b)=0.06 v(low_b)=-0.08
.ic v(mid_c)=1.54 v(mid_d)=0.06 v(top_c)=0.8 v(top_d)=0.8 v(low_c)=0.8 v(low_d)=0.8

* Force 100 uA each way through the TOP switch at VCM
* Start the floating MID and LOW of this case at VCM. With only leakage on them the
* operating point failed at -40 C, and ngspice then dropped every .ic value.
xcase_r top_r mid_r low_r vddd 0 0 0 0 0 vcm vref vdda 0 topreset
itrack_r 0 top_r pwl(0 0 5n 0 6n 100u 20n 100u 21n -100u 40n -100u)
.ic v(mid_r)=0.8 v(low_r)=0.8

* Inject charge into TOP as its reset falls at 60 ns
vrelease_in release_in 0 pwl(0 {vddd} 60n {vddd} 60.15n 0)
xbuffer_release release_in 0 0 vddd vddd release sky130_fd_sc_hd__buf_2
xcase_j top_j mid_j low_j release release 0 0 release 0 vcm vref vdda 0 topreset
xload_top_j top_j 0 sky130_fd_pr__cap_mim_m3_1 w=33.0 l=33.0
xload_mid_j mid_j 0 sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xload_low_j low_j 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

* Float every node at the ends of its range
xcase_lo top_lo mid_lo low_lo 0 0 0 0 0 0 vcm vref vdda 0 topreset
xload_top_lo top_lo 0 sky130_fd_pr__cap_mim_m3_1 w=33.0 l=33.0
xload_mid_lo mid_lo 0 sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xload_low_lo low_lo 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcase_hi top_hi mid_hi low_hi 0 0 0 0 0 0 vcm vref vdda 0 topreset
xload_top_hi top_hi 0 sky130_fd_pr__cap_mim_m3_1 w=33.0 l=33.0
xload_mid_hi mid_hi 0 sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xload_low_hi low_hi 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
.ic v(top_lo)=0.05 v(mid_lo)=0.06 v(low_lo)=-0.08 v(top_hi)=1.55 v(mid_hi)=1.54 v(low_hi)=1.68

* Hold MID and LOW at the ends of their ranges, each case with its own VREF source
* The other node is held at VREF, so only the switch under test carries channel current.
vref_mid_0v06 ref_mid_0v06 0 {vref}
vhold_mid_0v06 hold_mid_0v06 0 0.06
xcase_mid_0v06 vcm hold_mid_0v06 vref 0 0 0 0 0 0 vcm ref_mid_0v06 vdda 0 topreset
vref_mid_1v54 ref_mid_1v54 0 {vref}
vhold_mid_1v54 hold_mid_1v54 0 1.54
xcase_mid_1v54 vcm hold_mid_1v54 vref 0 0 0 0 0 0 vcm ref_mid_1v54 vdda 0 topreset
vref_low_m0v08 ref_low_m0v08 0 {vref}
vhold_low_m0v08 hold_low_m0v08 0 -0.08
xcase_low_m0v08 vcm vref hold_low_m0v08 0 0 0 0 0 0 vcm ref_low_m0v08 vdda 0 topreset
vref_low_1v68 ref_low_1v68 0 {vref}
vhold_low_1v68 hold_low_1v68 0 1.68
xcase_low_1v68 vcm vref hold_low_1v68 0 0 0 0 0 0 vcm ref_low_1v68 vdda 0 topreset

* Hold both nodes at VREF, for the junction current between VREF and the n-well
vref_junction ref_junction 0 {vref}
vhold_junction hold_junction 0 {vref}
xcase_junction vcm hold_junction hold_junction 0 0 0 0 0 0 vcm ref_junction vdda 0 topreset

* Keep gmin from posing as leakage
.option reltol=1e-5 abstol=1e-14 vntol=1e-7 gmin=1e-15
.tran 0.02n 1.1u 0 0.5n

* Measure settling from the buffer edge to the band
.meas tran top_fall when v(top_a)='vcm+band' fall=1 td=1n
.meas tran top_rise when v(top_b)='vcm-band' rise=1 td=1n
.meas tran mid_cm_fall when v(mid_a)='vcm+band' fall=1 td=1n
.meas tran mid_cm_rise when v(mid_b)='vcm-band' rise=1 td=1n
.meas tran mid_lo_fall when v(mid_c)='band' fall=1 td=1n
.meas tran mid_hi_rise when v(mid_d)='vref-band' rise=1 td=1n
.meas tran low_lo_fall when v(low_a)='band' fall=1 td=1n
.meas tran low_hi_rise when v(low_b)='vref-band' rise=1 td=1n
.meas tran settle_top_ns param='(max(top_fall,top_rise)-edge)*1e9'
.meas tran settle_mid_vcm_ns param='(max(mid_cm_fall,mid_cm_rise)-edge)*1e9'
.meas tran settle_mid_vss_ns param='(mid_lo_fall-edge)*1e9'
.meas tran settle_mid_vref_ns param='(mid_hi_rise-edge)*1e9'
.meas tran settle_low_vss_ns param='(low_lo_fall-edge)*1e9'
.meas tran settle_low_vref_ns param='(low_hi_rise-edge)*1e9'
.meas tran settle_ns param='max(max(max(settle_top_ns,settle_mid_vcm_ns),max(settle_mid_vss_ns,settle_mid_vref_ns)),max(settle_low_vss_ns,settle_low_vref_ns))'

* Measure the turn-on of the MID to VSS reset from the RMLO edge
.meas tran rmlo_edge when v(reset)='vddd/2' rise=1
.meas tran mid_lo_gate_edge when v(xcase_c.mid_lo_gate)='0.9*vdd' rise=1
.meas tran mid_vss_gate_ns param='(mid_lo_gate_edge-rmlo_edge)*1e9'
.meas tran mid_vss_turn_on_ns param='(mid_lo_fall-rmlo_edge)*1e9'

* Measure the TOP switch resistance
.meas tran top_up find v(top_r) at=19n
.meas tran top_down find v(top_r) at=39n
.meas tran top_on_ohm param='(top_up-top_down)/200u'

* Measure drift over 1 us with every switch off
.meas tran top_lo_start find v(top_lo) at=50n
.meas tran top_lo_end find v(top_lo) at=1050n
.meas tran top_hi_start find v(top_hi) at=50n
.meas tran top_hi_end find v(top_hi) at=1050n
.meas tran mid_lo_start find v(mid_lo) at=50n
.meas tran mid_lo_end find v(mid_lo) at=1050n
.meas tran mid_hi_start find v(mid_hi) at=50n
.meas tran mid_hi_end find v(mid_hi) at=1050n
.meas tran top_drift_low_uv param='abs(top_lo_end-top_lo_start)*1e6'
.meas tran top_drift_high_uv param='abs(top_hi_end-top_hi_start)*1e6'
.meas tran top_drift_uv param='max(top_drift_low_uv,top_drift_high_uv)'
.meas tran mid_charge_low_fc param='abs(mid_lo_end-mid_lo_start)*1.2e-12*1e15'
.meas tran mid_charge_high_fc param='abs(mid_hi_end-mid_hi_start)*1.2e-12*1e15'

* Measure VREF switch leakage into each node, positive into the node
.meas tran vref_mid_0v06_a avg i(vref_mid_0v06) from=0.1u to=1.1u
.meas tran vref_mid_1v54_a avg i(vref_mid_1v54) from=0.1u to=1.1u
.meas tran vref_low_m0v08_a avg i(vref_low_m0v08) from=0.1u to=1.1u
.meas tran vref_low_1v68_a avg i(vref_low_1v68) from=0.1u to=1.1u
.meas tran vref_junction_a avg i(vref_junction) from=0.1u to=1.1u
.meas tran leak_mid_0v06_pa param='(vref_junction_a-vref_mid_0v06_a)*1e12'
.meas tran leak_mid_1v54_pa param='(vref_junction_a-vref_mid_1v54_a)*1e12'
.meas tran leak_low_m0v08_pa param='(vref_junction_a-vref_low_m0v08_a)*1e12'
.meas tran leak_low_1v68_pa param='(vref_junction_a-vref_low_1v68_a)*1e12'
.meas tran vref_junction_pa param='-vref_junction_a*1e12'

* Measure the TOP step at the sampling instant
.meas tran top_held find v(top_j) at=59n
.meas tran top_sampled find v(top_j) at=80n
.meas tran top_injection_mv param='(top_sampled-top_held)*1e3'
.end
