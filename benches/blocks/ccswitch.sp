compensation bit switch capacitance, settling and leakage

.include ../../cells/ccswitch.sp

* Apply supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Step MID by 10 mV at 0.1, 0.8 and 1.5 V
* Each instance has its own MID source, so the charge each one draws can be read apart.
vmid_on mid_on 0 pwl(0 0.1 20n 0.1 20.1n 0.11 40n 0.11 41n 0.8 60n 0.8 60.1n 0.81 80n 0.81 81n 1.5 100n 1.5 100.1n 1.51 120n 1.51)
vmid_off mid_off 0 pwl(0 0.1 20n 0.1 20.1n 0.11 40n 0.11 41n 0.8 60n 0.8 60.1n 0.81 80n 0.81 81n 1.5 100n 1.5 100.1n 1.51 120n 1.51)
vmid_units mid_units 0 pwl(0 0.1 20n 0.1 20.1n 0.11 40n 0.11 41n 0.8 60n 0.8 60.1n 0.81 80n 0.81 81n 1.5 100n 1.5 100.1n 1.51 120n 1.51)

* Hold a bit on, plate at VSS, with one unit of 3 fF
xbit_on vddd plate_on mid_on vdda 0 ccswitch
xunit_on_1 mid_on plate_on sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07

* Hold a bit off, plate tied to MID
xbit_off 0 plate_off mid_off vdda 0 ccswitch
xunit_off_1 mid_off plate_off sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07

* Add the unit alone, to subtract from the on state
xunit_ref_1 mid_units 0 sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07

* Toggle ON with MID at 0.9 V, each case from its own buffer
vmid_a mid_a 0 0.9
vmid_b mid_b 0 0.9
vmid_c mid_c 0 0.9
von_edge on_edge_in 0 pwl(0 {vddd} 10n {vddd} 10.15n 0 70n 0 70.15n {vddd})

* Switch one unit
xbuffer_a on_edge_in 0 0 vddd vddd on_edge_a sky130_fd_sc_hd__buf_2
xbit_a on_edge_a plate_a mid_a vdda 0 ccswitch
xunit_a_1 mid_a plate_a sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07

* Switch a bit of 16 units as the converter does, with one units=16 switch
xbuffer_b on_edge_in 0 0 vddd vddd on_edge_b sky130_fd_sc_hd__buf_2
xbit_b on_edge_b plate_b mid_b vdda 0 ccswitch units=16
xunit_b_1 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_2 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_3 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_4 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_5 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_6 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_7 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_8 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_9 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_10 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_11 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_12 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_13 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_14 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_15 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_b_16 mid_b plate_b sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07

* Switch the same bit with 16 unit switches, plates joined
xbuffer_c on_edge_in 0 0 vddd vddd on_edge_c sky130_fd_sc_hd__buf_2
xbit_c_1 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_2 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_3 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_4 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_5 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_6 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_7 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_8 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_9 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_10 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_11 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_12 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_13 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_14 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_15 on_edge_c plate_c mid_c vdda 0 ccswitch
xbit_c_16 on_edge_c plate_c mid_c vdda 0 ccswitch
xunit_c_1 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_2 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_3 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_4 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_5 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_6 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_7 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_8 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_9 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_10 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_11 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_12 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_13 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_14 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_15 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xunit_c_16 mid_c plate_c sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07

* Hold MID at its range ends for leakage
vleak_on_hi leak_on_hi 0 1.54
xleak_on_hi vddd leak_plate_1 leak_on_hi vdda 0 ccswitch
vleak_off_hi leak_off_hi 0 1.54
xleak_off_hi 0 leak_plate_2 leak_off_hi vdda 0 ccswitch
vleak_off_lo leak_off_lo 0 0.06
xleak_off_lo 0 leak_plate_3 leak_off_lo vdda 0 ccswitch

* Keep gmin from posing as leakage
.option reltol=1e-5 abstol=1e-15 vntol=1e-7 gmin=1e-15
.tran 0.01n 120n 0 0.05n

* Measure the capacitance each state adds to MID, charge over 10 mV
* A source current is negative while MID draws charge from it.
.meas tran q_on_low integ i(vmid_on) from=20n to=40n
.meas tran q_off_low integ i(vmid_off) from=20n to=40n
.meas tran q_units_low integ i(vmid_units) from=20n to=40n
.meas tran q_on_mid integ i(vmid_on) from=60n to=80n
.meas tran q_off_mid integ i(vmid_off) from=60n to=80n
.meas tran q_units_mid integ i(vmid_units) from=60n to=80n
.meas tran q_on_high integ i(vmid_on) from=100n to=120n
.meas tran q_off_high integ i(vmid_off) from=100n to=120n
.meas tran q_units_high integ i(vmid_units) from=100n to=120n
.meas tran added_on_ff_0v1 param='(q_units_low-q_on_low)/0.01*1e15'
.meas tran added_off_ff_0v1 param='-q_off_low/0.01*1e15'
.meas tran added_on_ff_0v8 param='(q_units_mid-q_on_mid)/0.01*1e15'
.meas tran added_off_ff_0v8 param='-q_off_mid/0.01*1e15'
.meas tran added_on_ff_1v5 param='(q_units_high-q_on_high)/0.01*1e15'
.meas tran added_off_ff_1v5 param='-q_off_high/0.01*1e15'
.meas tran unit_ff_0v8 param='-q_units_mid/0.01*1e15'
.meas tran residue_ff_0v8 param='added_off_ff_0v8-added_on_ff_0v8'

* Measure plate settling to 1 mV after each ON edge
* Each search ends at the next edge, so a plate that has not settled fails the run.
.meas tran link_a when v(plate_a)=0.899 rise=1 from=10n to=70n
.meas tran link_b when v(plate_b)=0.899 rise=1 from=10n to=70n
.meas tran ground_b when v(plate_b)=0.001 fall=1 from=70n to=120n
.meas tran link_settle_unit_ns param='(link_a-10.1n)*1e9'
.meas tran link_settle_bit_ns param='(link_b-10.1n)*1e9'
.meas tran ground_settle_bit_ns param='(ground_b-70.1n)*1e9'

* Compare the charge that each form of the bit draws from MID while its plate links
.meas tran q_link_b integ i(vmid_b) from=10n to=70n
.meas tran q_link_c integ i(vmid_c) from=10n to=70n
.meas tran link_charge_bit_fc param='-q_link_b*1e15'
.meas tran link_charge_units_fc param='-q_link_c*1e15'
.meas tran repeat_error_pct param='(q_link_b-q_link_c)/q_link_c*100'

* Measure leakage out of MID
* Scale the currents in param measures. ngspice builds a source for each par()
* expression, and one that carried a femtoampere times 1e12 stopped the time step at -40 C.
.meas tran leak_on_1v54 find i(vleak_on_hi) at=120n
.meas tran leak_off_1v54 find i(vleak_off_hi) at=120n
.meas tran leak_off_0v06 find i(vleak_off_lo) at=120n
.meas tran leak_on_1v54_pa param='-leak_on_1v54*1e12'
.meas tran leak_off_1v54_pa param='-leak_off_1v54*1e12'
.meas tran leak_off_0v06_pa param='-leak_off_0v06*1e12'
.end
