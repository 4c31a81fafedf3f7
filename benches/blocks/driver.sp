bottom-plate driver settling and off-state leakage

.include ../../cells/driver.sp

* Apply supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vref}
vcm vcm 0 {vcm}

* Set the settling band, 0.05 LSB of a full VREF step
.param band={0.05*vref/1024}
.param edge_rise=2.1e-9
.param edge_fall=42.1e-9

* Drive the code line through a kit buffer and hold enable high
vin_in in_in 0 pwl(0 0 2n 0 2.15n {vddd} 42n {vddd} 42.15n 0)
xbuffer_in in_in 0 0 vddd vddd in sky130_fd_sc_hd__buf_2
venable enable 0 {vddd}

* Load each driver with its group in series with the rest of a 2.2 pF top node
xdrive_s8 in enable plate_s8 vref vdda 0 driver size=8
xunit_s8_1 top_s8 plate_s8 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_s8_2 top_s8 plate_s8 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_s8_3 top_s8 plate_s8 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_s8_4 top_s8 plate_s8 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_s8_5 top_s8 plate_s8 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_s8_6 top_s8 plate_s8 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_s8_7 top_s8 plate_s8 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_s8_8 top_s8 plate_s8 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xrest_s8 top_s8 0 sky130_fd_pr__cap_mim_m3_1 w=23.93 l=23.93

xdrive_s4 in enable plate_s4 vref vdda 0 driver size=4
xunit_s4_1 top_s4 plate_s4 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_s4_2 top_s4 plate_s4 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_s4_3 top_s4 plate_s4 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_s4_4 top_s4 plate_s4 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xrest_s4 top_s4 0 sky130_fd_pr__cap_mim_m3_1 w=28.83 l=28.83

xdrive_s2 in enable plate_s2 vref vdda 0 driver size=2
xunit_s2_1 top_s2 plate_s2 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xunit_s2_2 top_s2 plate_s2 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xrest_s2 top_s2 0 sky130_fd_pr__cap_mim_m3_1 w=30.99 l=30.99

xdrive_s1 in enable plate_s1 vref vdda 0 driver size=1
xunit_s1_1 top_s1 plate_s1 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xrest_s1 top_s1 0 sky130_fd_pr__cap_mim_m3_1 w=32.02 l=32.02

xdrive_s0p5 in enable plate_s0p5 vref vdda 0 driver size=0.5
xunit_s0p5_1 top_s0p5 plate_s0p5 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
xrest_s0p5 top_s0p5 0 sky130_fd_pr__cap_mim_m3_1 w=32.52 l=32.52

* Hold the output of an off driver at each end of the input range
xoff_low 0 0 held_low vref vdda 0 driver size=8
voff_low held_low 0 0
xoff_high vddd 0 held_high vref vdda 0 driver size=8
voff_high held_high 0 {vref}

* Resolve 78 uV bands
.option reltol=1e-5 abstol=1e-13 vntol=1e-7
.tran 0.01n 80n 0 0.05n

* Measure settling from the buffer edge to the band
.meas tran rise_s8 when v(plate_s8)='vref-band' rise=1 td=1n
.meas tran fall_s8 when v(plate_s8)='band' fall=1 td=41n
.meas tran settle_rise_s8_ns param='(rise_s8-edge_rise)*1e9'
.meas tran settle_fall_s8_ns param='(fall_s8-edge_fall)*1e9'
.meas tran rise_s4 when v(plate_s4)='vref-band' rise=1 td=1n
.meas tran fall_s4 when v(plate_s4)='band' fall=1 td=41n
.meas tran settle_rise_s4_ns param='(rise_s4-edge_rise)*1e9'
.meas tran settle_fall_s4_ns param='(fall_s4-edge_fall)*1e9'
.meas tran rise_s2 when v(plate_s2)='vref-band' rise=1 td=1n
.meas tran fall_s2 when v(plate_s2)='band' fall=1 td=41n
.meas tran settle_rise_s2_ns param='(rise_s2-edge_rise)*1e9'
.meas tran settle_fall_s2_ns param='(fall_s2-edge_fall)*1e9'
.meas tran rise_s1 when v(plate_s1)='vref-band' rise=1 td=1n
.meas tran fall_s1 when v(plate_s1)='band' fall=1 td=41n
.meas tran settle_rise_s1_ns param='(rise_s1-edge_rise)*1e9'
.meas tran settle_fall_s1_ns param='(fall_s1-edge_fall)*1e9'
.meas tran rise_s0p5 when v(plate_s0p5)='vref-band' rise=1 td=1n
.meas tran fall_s0p5 when v(plate_s0p5)='band' fall=1 td=41n
.meas tran settle_rise_s0p5_ns param='(rise_s0p5-edge_rise)*1e9'
.meas tran settle_fall_s0p5_ns param='(fall_s0p5-edge_fall)*1e9'
.meas tran settle_ns param='max(max(max(max(max(max(max(max(max(settle_rise_s8_ns,settle_fall_s8_ns),settle_rise_s4_ns),settle_fall_s4_ns),settle_rise_s2_ns),settle_fall_s2_ns),settle_rise_s1_ns),settle_fall_s1_ns),settle_rise_s0p5_ns),settle_fall_s0p5_ns)'

* Measure the off-state current into a held output
.meas tran off_low_na find par('abs(i(voff_low))*1e9') at=80n
.meas tran off_high_na find par('abs(i(voff_high))*1e9') at=80n
.end
