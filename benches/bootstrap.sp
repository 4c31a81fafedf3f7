bootstrap switch tracking and device voltages

.include ../cells/bootstrap.sp
.include ../cells/driver.sp
.include ../cells/topreset.sp

* Apply supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vref}
vcm vcm 0 {vcm}

* Drive the input through 100 ohm
* The first frame turns on and off with 1.7 V at the input. The second turns on at 1.6 V,
* steps to 1.7 V, and tracks a 10 mV/ns ramp down to 0 V, so the lag at each level is
* read at least five time constants after the ramp starts.
vsource source 0 pwl(0 1.7 55n 1.7 57n 1.6 85n 1.6 90n 1.7 100n 1.7 270n 0)
rsource source vin 100

* Drive controller lines through kit buffers
* Each frame turns the drivers off and the TOP reset on, raises SAMPLE, drops the TOP reset
* (the sampling instant), drops SAMPLE and turns the drivers on again. Codes change only
* while the drivers are off.
vsample_in sample_in 0 pwl(0 0 10n 0 10.15n {vddd} 45n {vddd} 45.15n 0 80n 0 80.15n {vddd} 280n {vddd} 280.15n 0)
vdrive_in drive_in 0 pwl(0 {vddd} 5n {vddd} 5.15n 0 50n 0 50.15n {vddd} 75n {vddd} 75.15n 0 285n 0 285.15n {vddd})
vreset_in reset_in 0 pwl(0 {vddd} 40n {vddd} 40.15n 0 75n 0 75.15n {vddd} 275n {vddd} 275.15n 0)
vcode_in code_in 0 pwl(0 {vddd} 180n {vddd} 180.15n 0)
xbuffer_sample sample_in 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xbuffer_drive drive_in 0 0 vddd vddd drive sky130_fd_sc_hd__buf_2
xbuffer_reset reset_in 0 0 vddd vddd reset sky130_fd_sc_hd__buf_2
xbuffer_code code_in 0 0 vddd vddd code sky130_fd_sc_hd__buf_2

* Place the switch under test
vboot_supply vdda_boot 0 {vdd}
xboot vin sample h9 h8 h7 h6 sa sb vdda_boot 0 bootstrap

* Drive the sampled groups, C_S half A to VREF and half B to VSS
xdrive_h9 code drive h9 vref vdda 0 driver size=8
xdrive_h8 code drive h8 vref vdda 0 driver size=4
xdrive_h7 code drive h7 vref vdda 0 driver size=2
xdrive_h6 code drive h6 vref vdda 0 driver size=1
xdrive_sa vddd drive sa vref vdda 0 driver size=0.5
xdrive_sb 0 drive sb vref vdda 0 driver size=0.5

* Build the upper section, one MIM instance a unit
xunit_h9_1 top h9 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_h9_2 top h9 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_h9_3 top h9 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_h9_4 top h9 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_h9_5 top h9 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_h9_6 top h9 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_h9_7 top h9 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_h9_8 top h9 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_h8_1 top h8 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_h8_2 top h8 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_h8_3 top h8 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_h8_4 top h8 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_h7_1 top h7 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_h7_2 top h7 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_h6_1 top h6 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_sa top sa sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
xunit_sb top sb sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55

* Lump the bridge and lower sections
xbridge top mid sky130_fd_pr__cap_mim_m3_1 w=8.76 l=8.76
xmid_load mid 0 sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xlow_load low 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

* Reset TOP and MID to VCM, LOW to VSS
xreset top mid low reset reset 0 0 vddd 0 vcm vref vdda 0 topreset

* Sense each sampled group against the input, offset by VCM
bcap_h9 cap_h9 0 v=v(h9)-v(top)+v(vcm)
bcap_sa cap_sa 0 v=v(sa)-v(top)+v(vcm)

* Integrate with Gear and a 0.1 ns step limit
* Trapezoidal integration rings by up to 90 mV on the small stack nodes of the phase
* logic, which would pass for device stress, and with these measures it stalls at an
* input breakpoint.
.option method=gear
.tran 0.02n 295n 0 0.1n

* Measure lag on the falling ramp
.meas tran in_1v6 when v(source)=1.6 fall=1 td=95n
.meas tran in_1v5 when v(source)=1.5 fall=1 td=95n
.meas tran in_0v8 when v(source)=0.8 fall=1 td=95n
.meas tran in_0v1 when v(source)=0.1 fall=1 td=95n
.meas tran h9_1v6 when v(cap_h9)=1.6 fall=1 td=95n
.meas tran h9_1v5 when v(cap_h9)=1.5 fall=1 td=95n
.meas tran h9_0v8 when v(cap_h9)=0.8 fall=1 td=95n
.meas tran h9_0v1 when v(cap_h9)=0.1 fall=1 td=95n
.meas tran sa_1v6 when v(cap_sa)=1.6 fall=1 td=95n
.meas tran sa_1v5 when v(cap_sa)=1.5 fall=1 td=95n
.meas tran sa_0v8 when v(cap_sa)=0.8 fall=1 td=95n
.meas tran sa_0v1 when v(cap_sa)=0.1 fall=1 td=95n
.meas tran lag_h9_1v6_ns param='(h9_1v6-in_1v6)*1e9'
.meas tran lag_h9_1v5_ns param='(h9_1v5-in_1v5)*1e9'
.meas tran lag_h9_0v8_ns param='(h9_0v8-in_0v8)*1e9'
.meas tran lag_h9_0v1_ns param='(h9_0v1-in_0v1)*1e9'
.meas tran lag_sa_1v6_ns param='(sa_1v6-in_1v6)*1e9'
.meas tran lag_sa_1v5_ns param='(sa_1v5-in_1v5)*1e9'
.meas tran lag_sa_0v8_ns param='(sa_0v8-in_0v8)*1e9'
.meas tran lag_sa_0v1_ns param='(sa_0v1-in_0v1)*1e9'
* Read the lag at more levels for the model
.meas tran in_1v4 when v(source)=1.4 fall=1 td=95n
.meas tran in_1v2 when v(source)=1.2 fall=1 td=95n
.meas tran in_1v0 when v(source)=1.0 fall=1 td=95n
.meas tran in_0v6 when v(source)=0.6 fall=1 td=95n
.meas tran in_0v4 when v(source)=0.4 fall=1 td=95n
.meas tran in_0v2 when v(source)=0.2 fall=1 td=95n
.meas tran h9_1v4 when v(cap_h9)=1.4 fall=1 td=95n
.meas tran h9_1v2 when v(cap_h9)=1.2 fall=1 td=95n
.meas tran h9_1v0 when v(cap_h9)=1.0 fall=1 td=95n
.meas tran h9_0v6 when v(cap_h9)=0.6 fall=1 td=95n
.meas tran h9_0v4 when v(cap_h9)=0.4 fall=1 td=95n
.meas tran h9_0v2 when v(cap_h9)=0.2 fall=1 td=95n
.meas tran sa_1v4 when v(cap_sa)=1.4 fall=1 td=95n
.meas tran sa_1v2 when v(cap_sa)=1.2 fall=1 td=95n
.meas tran sa_1v0 when v(cap_sa)=1.0 fall=1 td=95n
.meas tran sa_0v6 when v(cap_sa)=0.6 fall=1 td=95n
.meas tran sa_0v4 when v(cap_sa)=0.4 fall=1 td=95n
.meas tran sa_0v2 when v(cap_sa)=0.2 fall=1 td=95n
.meas tran lag_h9_1v4_ns param='(h9_1v4-in_1v4)*1e9'
.meas tran lag_h9_1v2_ns param='(h9_1v2-in_1v2)*1e9'
.meas tran lag_h9_1v0_ns param='(h9_1v0-in_1v0)*1e9'
.meas tran lag_h9_0v6_ns param='(h9_0v6-in_0v6)*1e9'
.meas tran lag_h9_0v4_ns param='(h9_0v4-in_0v4)*1e9'
.meas tran lag_h9_0v2_ns param='(h9_0v2-in_0v2)*1e9'
.meas tran lag_sa_1v4_ns param='(sa_1v4-in_1v4)*1e9'
.meas tran lag_sa_1v2_ns param='(sa_1v2-in_1v2)*1e9'
.meas tran lag_sa_1v0_ns param='(sa_1v0-in_1v0)*1e9'
.meas tran lag_sa_0v6_ns param='(sa_0v6-in_0v6)*1e9'
.meas tran lag_sa_0v4_ns param='(sa_0v4-in_0v4)*1e9'
.meas tran lag_sa_0v2_ns param='(sa_0v2-in_0v2)*1e9'

.meas tran track_tau_ns param='max(max(max(max(max(lag_h9_1v6_ns,lag_h9_1v5_ns),max(lag_h9_1v4_ns,lag_h9_1v2_ns)),max(max(lag_h9_1v0_ns,lag_h9_0v8_ns),max(lag_h9_0v6_ns,lag_h9_0v4_ns))),max(max(max(lag_h9_0v2_ns,lag_h9_0v1_ns),max(lag_sa_1v6_ns,lag_sa_1v5_ns)),max(max(lag_sa_1v4_ns,lag_sa_1v2_ns),max(lag_sa_1v0_ns,lag_sa_0v8_ns)))),max(max(lag_sa_0v6_ns,lag_sa_0v4_ns),max(lag_sa_0v2_ns,lag_sa_0v1_ns)))'
.meas tran lag_least_ns param='min(min(min(min(min(lag_h9_1v6_ns,lag_h9_1v5_ns),min(lag_h9_1v4_ns,lag_h9_1v2_ns)),min(min(lag_h9_1v0_ns,lag_h9_0v8_ns),min(lag_h9_0v6_ns,lag_h9_0v4_ns))),min(min(min(lag_h9_0v2_ns,lag_h9_0v1_ns),min(lag_sa_1v6_ns,lag_sa_1v5_ns)),min(min(lag_sa_1v4_ns,lag_sa_1v2_ns),min(lag_sa_1v0_ns,lag_sa_0v8_ns)))),min(min(lag_sa_0v6_ns,lag_sa_0v4_ns),min(lag_sa_0v2_ns,lag_sa_0v1_ns)))'
.meas tran lag_spread_ns param='track_tau_ns-lag_least_ns'

* Measure the energy of the first frame from the generator's own supply
.meas tran boot_energy_pj integ par('-i(vboot_supply)*{vdd}*1e12') from=5n to=75n
.meas tran boot_power_uw param='boot_energy_pj*1e-12*1e6*1e6'

* Measure the boost at both ends of the input range
.meas tran boost_1v7 find par('v(xboot.gate)-v(vin)') at=98n
.meas tran boost_0v0 find par('v(xboot.gate)-v(vin)') at=273n

* Measure the largest voltage on each device
* Gate to bulk is left out on bottom_input and the six switches, whose channels are
* inverted whenever the gate is boosted. The boosted n-well junction is a well diode, not
* a MOS device, and is reported on its own.
.meas tran v_load_input_n max par('abs(v(sample))')
.meas tran v_load_input_p max par('abs(v(sample)-v(vdda_boot))')
.meas tran v_inv_bar_n max par('max(max(abs(v(sample)-v(xboot.sample_bar)),abs(v(xboot.sample_bar))),abs(v(sample)))')
.meas tran v_inv_bar_p max par('max(max(abs(v(sample)-v(xboot.sample_bar)),abs(v(vdda_boot)-v(xboot.sample_bar))),abs(v(sample)-v(vdda_boot)))')
.meas tran v_load_bar_n max par('abs(v(xboot.sample_bar))')
.meas tran v_load_bar_p max par('abs(v(vdda_boot)-v(xboot.sample_bar))')
.meas tran v_inv_tap0_n max par('max(max(abs(v(xboot.sample_bar)-v(xboot.tap0)),abs(v(xboot.tap0))),abs(v(xboot.sample_bar)))')
.meas tran v_inv_tap0_p max par('max(max(abs(v(xboot.sample_bar)-v(xboot.tap0)),abs(v(vdda_boot)-v(xboot.tap0))),abs(v(vdda_boot)-v(xboot.sample_bar)))')
.meas tran v_load_tap0_n max par('abs(v(xboot.tap0))')
.meas tran v_load_tap0_p max par('abs(v(vdda_boot)-v(xboot.tap0))')
.meas tran v_inv_tap1_n max par('max(max(abs(v(xboot.tap0)-v(xboot.tap1)),abs(v(xboot.tap1))),abs(v(xboot.tap0)))')
.meas tran v_inv_tap1_p max par('max(max(abs(v(xboot.tap0)-v(xboot.tap1)),abs(v(vdda_boot)-v(xboot.tap1))),abs(v(vdda_boot)-v(xboot.tap0)))')
.meas tran v_load_tap1_n max par('abs(v(xboot.tap1))')
.meas tran v_load_tap1_p max par('abs(v(vdda_boot)-v(xboot.tap1))')
.meas tran v_inv_tap2_n max par('max(max(abs(v(xboot.tap1)-v(xboot.tap2)),abs(v(xboot.tap2))),abs(v(xboot.tap1)))')
.meas tran v_inv_tap2_p max par('max(max(abs(v(xboot.tap1)-v(xboot.tap2)),abs(v(vdda_boot)-v(xboot.tap2))),abs(v(vdda_boot)-v(xboot.tap1)))')
.meas tran v_load_tap2_n max par('abs(v(xboot.tap2))')
.meas tran v_load_tap2_p max par('abs(v(vdda_boot)-v(xboot.tap2))')
.meas tran v_inv_tap3_n max par('max(max(abs(v(xboot.tap2)-v(xboot.tap3)),abs(v(xboot.tap3))),abs(v(xboot.tap2)))')
.meas tran v_inv_tap3_p max par('max(max(abs(v(xboot.tap2)-v(xboot.tap3)),abs(v(vdda_boot)-v(xboot.tap3))),abs(v(vdda_boot)-v(xboot.tap2)))')
.meas tran v_load_tap3_n max par('abs(v(xboot.tap3))')
.meas tran v_load_tap3_p max par('abs(v(vdda_boot)-v(xboot.tap3))')
.meas tran v_inv_tap4_n max par('max(max(abs(v(xboot.tap3)-v(xboot.tap4)),abs(v(xboot.tap4))),abs(v(xboot.tap3)))')
.meas tran v_inv_tap4_p max par('max(max(abs(v(xboot.tap3)-v(xboot.tap4)),abs(v(vdda_boot)-v(xboot.tap4))),abs(v(vdda_boot)-v(xboot.tap3)))')
.meas tran v_load_tap4_n max par('abs(v(xboot.tap4))')
.meas tran v_load_tap4_p max par('abs(v(vdda_boot)-v(xboot.tap4))')
.meas tran v_inv_tap5_n max par('max(max(abs(v(xboot.tap4)-v(xboot.tap5)),abs(v(xboot.tap5))),abs(v(xboot.tap4)))')
.meas tran v_inv_tap5_p max par('max(max(abs(v(xboot.tap4)-v(xboot.tap5)),abs(v(vdda_boot)-v(xboot.tap5))),abs(v(vdda_boot)-v(xboot.tap4)))')
.meas tran v_load_tap5_n max par('abs(v(xboot.tap5))')
.meas tran v_load_tap5_p max par('abs(v(vdda_boot)-v(xboot.tap5))')
.meas tran v_inv_tap6_n max par('max(max(abs(v(xboot.tap5)-v(xboot.tap6)),abs(v(xboot.tap6))),abs(v(xboot.tap5)))')
.meas tran v_inv_tap6_p max par('max(max(abs(v(xboot.tap5)-v(xboot.tap6)),abs(v(vdda_boot)-v(xboot.tap6))),abs(v(vdda_boot)-v(xboot.tap5)))')
.meas tran v_load_tap6_n max par('abs(v(xboot.tap6))')
.meas tran v_load_tap6_p max par('abs(v(vdda_boot)-v(xboot.tap6))')
.meas tran v_inv_tap7_n max par('max(max(abs(v(xboot.tap6)-v(xboot.tap7)),abs(v(xboot.tap7))),abs(v(xboot.tap6)))')
.meas tran v_inv_tap7_p max par('max(max(abs(v(xboot.tap6)-v(xboot.tap7)),abs(v(vdda_boot)-v(xboot.tap7))),abs(v(vdda_boot)-v(xboot.tap6)))')
.meas tran v_load_tap7_n max par('abs(v(xboot.tap7))')
.meas tran v_load_tap7_p max par('abs(v(vdda_boot)-v(xboot.tap7))')
.meas tran v_inv_tap8_n max par('max(max(abs(v(xboot.tap7)-v(xboot.tap8)),abs(v(xboot.tap8))),abs(v(xboot.tap7)))')
.meas tran v_inv_tap8_p max par('max(max(abs(v(xboot.tap7)-v(xboot.tap8)),abs(v(vdda_boot)-v(xboot.tap8))),abs(v(vdda_boot)-v(xboot.tap7)))')
.meas tran v_load_tap8_n max par('abs(v(xboot.tap8))')
.meas tran v_load_tap8_p max par('abs(v(vdda_boot)-v(xboot.tap8))')
.meas tran v_hold_a_n max par('max(max(max(max(max(abs(v(xboot.bottom_hold)-v(xboot.tap8)),abs(v(xboot.bottom_hold)-v(xboot.hold_stack))),abs(v(xboot.bottom_hold))),abs(v(xboot.hold_stack)-v(xboot.tap8))),abs(v(xboot.tap8))),abs(v(xboot.hold_stack)))')
.meas tran v_hold_b_n max par('max(max(abs(v(xboot.hold_stack)-v(xboot.tap0)),abs(v(xboot.hold_stack))),abs(v(xboot.tap0)))')
.meas tran v_hold_a_p max par('max(max(abs(v(xboot.bottom_hold)-v(xboot.tap8)),abs(v(vdda_boot)-v(xboot.bottom_hold))),abs(v(vdda_boot)-v(xboot.tap8)))')
.meas tran v_hold_b_p max par('max(max(abs(v(xboot.bottom_hold)-v(xboot.tap0)),abs(v(vdda_boot)-v(xboot.bottom_hold))),abs(v(vdda_boot)-v(xboot.tap0)))')
.meas tran v_load_hold_stack max par('abs(v(xboot.hold_stack))')
.meas tran v_load_hold_n max par('abs(v(xboot.bottom_hold))')
.meas tran v_load_hold_p max par('abs(v(vdda_boot)-v(xboot.bottom_hold))')
.meas tran v_kick_a_n max par('max(max(abs(v(xboot.kick)-v(xboot.tap3)),abs(v(xboot.kick))),abs(v(xboot.tap3)))')
.meas tran v_kick_b_n max par('max(max(abs(v(xboot.kick)-v(xboot.tap5)),abs(v(xboot.kick))),abs(v(xboot.tap5)))')
.meas tran v_kick_a_p max par('max(max(abs(v(xboot.kick_stack)-v(xboot.tap3)),abs(v(vdda_boot)-v(xboot.kick_stack))),abs(v(vdda_boot)-v(xboot.tap3)))')
.meas tran v_kick_b_p max par('max(max(max(max(max(abs(v(xboot.kick)-v(xboot.tap5)),abs(v(xboot.kick)-v(xboot.kick_stack))),abs(v(vdda_boot)-v(xboot.kick))),abs(v(xboot.kick_stack)-v(xboot.tap5))),abs(v(vdda_boot)-v(xboot.tap5))),abs(v(vdda_boot)-v(xboot.kick_stack)))')
.meas tran v_load_kick_stack max par('abs(v(xboot.kick_stack))')
.meas tran v_load_kick_n max par('abs(v(xboot.kick))')
.meas tran v_load_kick_p max par('abs(v(vdda_boot)-v(xboot.kick))')
.meas tran v_release_a_n max par('max(max(abs(v(xboot.release)-v(xboot.tap2)),abs(v(xboot.release))),abs(v(xboot.tap2)))')
.meas tran v_release_b_n max par('max(max(abs(v(xboot.release)-v(xboot.tap8)),abs(v(xboot.release))),abs(v(xboot.tap8)))')
.meas tran v_release_a_p max par('max(max(abs(v(xboot.release_stack)-v(xboot.tap2)),abs(v(vdda_boot)-v(xboot.release_stack))),abs(v(vdda_boot)-v(xboot.tap2)))')
.meas tran v_release_b_p max par('max(max(max(max(max(abs(v(xboot.release)-v(xboot.tap8)),abs(v(xboot.release)-v(xboot.release_stack))),abs(v(vdda_boot)-v(xboot.release))),abs(v(xboot.release_stack)-v(xboot.tap8))),abs(v(vdda_boot)-v(xboot.tap8))),abs(v(vdda_boot)-v(xboot.release_stack)))')
.meas tran v_load_release_stack max par('abs(v(xboot.release_stack))')
.meas tran v_load_release_n max par('abs(v(xboot.release))')
.meas tran v_load_release_p max par('abs(v(vdda_boot)-v(xboot.release))')
.meas tran v_boost max par('abs(v(xboot.boost_bottom)-v(xboot.boost_top))')
.meas tran v_charge max par('max(max(abs(v(xboot.boost_top)-v(xboot.gate)),abs(v(vdda_boot)-v(xboot.boost_top))),abs(v(vdda_boot)-v(xboot.gate)))')
.meas tran v_bottom_reset max par('max(max(abs(v(xboot.boost_bottom)-v(xboot.bottom_hold)),abs(v(xboot.boost_bottom))),abs(v(xboot.bottom_hold)))')
.meas tran v_pass max par('max(max(abs(v(xboot.gate)-v(xboot.pass_gate)),abs(v(xboot.boost_top)-v(xboot.gate))),abs(v(xboot.boost_top)-v(xboot.pass_gate)))')
.meas tran v_bottom_input max par('max(max(max(max(abs(v(vin)-v(xboot.gate)),abs(v(vin)-v(xboot.boost_bottom))),abs(v(vin))),abs(v(xboot.boost_bottom)-v(xboot.gate))),abs(v(xboot.boost_bottom)))')
.meas tran v_pass_on max par('max(max(abs(v(xboot.gate)-v(xboot.pass_gate)),abs(v(xboot.boost_bottom)-v(xboot.pass_gate))),abs(v(xboot.boost_bottom)-v(xboot.gate)))')
.meas tran v_pass_kick max par('max(max(abs(v(xboot.kick)-v(xboot.pass_gate)),abs(v(xboot.boost_bottom)-v(xboot.pass_gate))),abs(v(xboot.boost_bottom)-v(xboot.kick)))')
.meas tran v_pass_up max par('max(max(max(max(max(abs(v(xboot.kick)-v(xboot.pass_gate)),abs(v(vdda_boot)-v(xboot.pass_gate))),abs(v(xboot.boost_top)-v(xboot.pass_gate))),abs(v(vdda_boot)-v(xboot.kick))),abs(v(xboot.boost_top)-v(xboot.kick))),abs(v(vdda_boot)-v(xboot.boost_top)))')
.meas tran v_cascode max par('max(max(abs(v(vdda_boot)-v(xboot.gate)),abs(v(xboot.gate)-v(xboot.guard))),abs(v(vdda_boot)-v(xboot.guard)))')
.meas tran v_pulldown max par('max(max(abs(v(xboot.guard)-v(xboot.release)),abs(v(xboot.guard))),abs(v(xboot.release)))')
.meas tran v_guard_up max par('max(max(abs(v(xboot.guard)-v(xboot.release)),abs(v(vdda_boot)-v(xboot.guard))),abs(v(vdda_boot)-v(xboot.release)))')
.meas tran v_switch_h9 max par('max(max(max(max(abs(v(vin)-v(xboot.gate)),abs(v(h9)-v(vin))),abs(v(vin))),abs(v(h9)-v(xboot.gate))),abs(v(h9)))')
.meas tran v_switch_h8 max par('max(max(max(max(abs(v(vin)-v(xboot.gate)),abs(v(h8)-v(vin))),abs(v(vin))),abs(v(h8)-v(xboot.gate))),abs(v(h8)))')
.meas tran v_switch_h7 max par('max(max(max(max(abs(v(vin)-v(xboot.gate)),abs(v(h7)-v(vin))),abs(v(vin))),abs(v(h7)-v(xboot.gate))),abs(v(h7)))')
.meas tran v_switch_h6 max par('max(max(max(max(abs(v(vin)-v(xboot.gate)),abs(v(h6)-v(vin))),abs(v(vin))),abs(v(h6)-v(xboot.gate))),abs(v(h6)))')
.meas tran v_switch_sa max par('max(max(max(max(abs(v(vin)-v(xboot.gate)),abs(v(sa)-v(vin))),abs(v(vin))),abs(v(sa)-v(xboot.gate))),abs(v(sa)))')
.meas tran v_switch_sb max par('max(max(max(max(abs(v(vin)-v(xboot.gate)),abs(v(sb)-v(vin))),abs(v(vin))),abs(v(sb)-v(xboot.gate))),abs(v(sb)))')
.meas tran max_device_v param='max(max(max(max(max(max(max(v_load_input_n,v_load_input_p),max(v_inv_bar_n,v_inv_bar_p)),max(max(v_load_bar_n,v_load_bar_p),max(v_inv_tap0_n,v_inv_tap0_p))),max(max(max(v_load_tap0_n,v_load_tap0_p),max(v_inv_tap1_n,v_inv_tap1_p)),max(max(v_load_tap1_n,v_load_tap1_p),max(v_inv_tap2_n,v_inv_tap2_p)))),max(max(max(max(v_load_tap2_n,v_load_tap2_p),max(v_inv_tap3_n,v_inv_tap3_p)),max(max(v_load_tap3_n,v_load_tap3_p),max(v_inv_tap4_n,v_inv_tap4_p))),max(max(max(v_load_tap4_n,v_load_tap4_p),max(v_inv_tap5_n,v_inv_tap5_p)),max(max(v_load_tap5_n,v_load_tap5_p),max(v_inv_tap6_n,v_inv_tap6_p))))),max(max(max(max(max(v_load_tap6_n,v_load_tap6_p),max(v_inv_tap7_n,v_inv_tap7_p)),max(max(v_load_tap7_n,v_load_tap7_p),max(v_inv_tap8_n,v_inv_tap8_p))),max(max(max(v_load_tap8_n,v_load_tap8_p),max(v_hold_a_n,v_hold_b_n)),max(max(v_hold_a_p,v_hold_b_p),max(v_load_hold_stack,v_load_hold_n)))),max(max(max(max(v_load_hold_p,v_kick_a_n),max(v_kick_b_n,v_kick_a_p)),max(max(v_kick_b_p,v_load_kick_stack),max(v_load_kick_n,v_load_kick_p))),max(max(max(v_release_a_n,v_release_b_n),max(v_release_a_p,v_release_b_p)),max(max(v_load_release_stack,v_load_release_n),max(v_load_release_p,v_boost)))))),max(max(max(max(v_charge,v_bottom_reset),max(v_pass,v_bottom_input)),max(max(v_pass_on,v_pass_kick),max(v_pass_up,v_cascode))),max(max(max(v_pulldown,v_guard_up),max(v_switch_h9,v_switch_h8)),max(max(v_switch_h7,v_switch_h6),max(v_switch_sa,v_switch_sb)))))'
.meas tran well_reverse_v max v(xboot.boost_top)
.end
