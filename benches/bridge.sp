ginkgo-bridge upper-bridge weight after calibration
.include ginkgo_bridge.sp
.model ginkgo_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/bridge_cosim.vvp"]

* draw device and capacitor mismatch when a sample is run
.param mc_mm_switch=1

* timing, cycles of the 14 MHz clock
.param period=71.428571n
.param tclock=100n
.param trelease={tclock + 2.25*period}
.param tcal={tclock + 86*period}
.param tend={tclock + 115.5*period}

* supplies from the operating point
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvref vref_pin 0 {vref}
rvref vref_pin vref 1
cvref vref 0 2n
vvcm vcm_pin 0 {vcm}
rvcm vcm_pin vcm 10
cvcm vcm 0 2n

* clock and reset through real edges
vclk clk_pin 0 pulse(0 {vddd} {tclock} 100p 100p {period/2 - 100p} {period})
rclk clk_pin clk 50
vrst rst_pin 0 pwl(0 0 {trelease} 0 {trelease + 200p} {vddd})
rrst rst_pin rst_n 50

* inputs at common mode, never sampled during calibration
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src vinp 100
rinn inn_src vinn 100

xdut vinp vinn vref vcm vdda vddd 0 clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy cal_done cal_err ginkgo_bridge

* times for the control block
vtcal tcal_s 0 {tcal}
vtrelease trelease_s 0 {trelease}

.save v(vdda) v(xdut.xana.topp) v(xdut.xana.topn) v(xdut.xana.midp) v(xdut.xana.midn) v(xdut.xana.lowp) v(xdut.xana.lown)
+ v(xdut.xana.c4p_plate) v(xdut.xana.c3p_plate) v(xdut.xana.c2p_plate) v(xdut.xana.c1p_plate) v(xdut.xana.c0p_plate)
+ v(xdut.xana.c4n_plate) v(xdut.xana.c3n_plate) v(xdut.xana.c2n_plate) v(xdut.xana.c1n_plate) v(xdut.xana.c0n_plate)
+ v(tcal_s) v(trelease_s) v(cal_done)
.tran 1n {tend}

.control
run

* write TOP of both sides for scripts/measure.py
wrdata tops.txt v(xdut.xana.topp) v(xdut.xana.topn)

* check that calibration ended before the trials, and take it as the end of the window
let first = v(trelease_s)[0]
meas tran cal_done_at when v(cal_done)=0.9 rise=1
if cal_done_at > v(tcal_s)[0]
  echo "ginkgo: calibration ended late"
  quit 1
end
let last = cal_done_at

* find the range of MID, LOW and the C_C plates during calibration
meas tran mid_p_min min v(xdut.xana.midp) from=$&first to=$&last
meas tran mid_p_max max v(xdut.xana.midp) from=$&first to=$&last
meas tran mid_n_min min v(xdut.xana.midn) from=$&first to=$&last
meas tran mid_n_max max v(xdut.xana.midn) from=$&first to=$&last
meas tran low_p_min min v(xdut.xana.lowp) from=$&first to=$&last
meas tran low_p_max max v(xdut.xana.lowp) from=$&first to=$&last
meas tran low_n_min min v(xdut.xana.lown) from=$&first to=$&last
meas tran low_n_max max v(xdut.xana.lown) from=$&first to=$&last
let plates = vector(10)
let plates_max = vector(10)
let index = 0
foreach plate v(xdut.xana.c4p_plate) v(xdut.xana.c3p_plate) v(xdut.xana.c2p_plate) v(xdut.xana.c1p_plate) v(xdut.xana.c0p_plate) v(xdut.xana.c4n_plate) v(xdut.xana.c3n_plate) v(xdut.xana.c2n_plate) v(xdut.xana.c1n_plate) v(xdut.xana.c0n_plate)
  meas tran plate_min min $plate from=$&first to=$&last
  meas tran plate_max max $plate from=$&first to=$&last
  let plates[index] = plate_min
  let plates_max[index] = plate_max
  let index = index + 1
end
let cc_plate_min_v = vecmin(plates)
let cc_plate_max_v = vecmax(plates_max)
let lows = vector(4)
let lows[0] = mid_p_min
let lows[1] = mid_n_min
let lows[2] = low_p_min
let lows[3] = low_n_min
let highs = vector(4)
let highs[0] = mid_p_max
let highs[1] = mid_n_max
let highs[2] = low_p_max
let highs[3] = low_n_max
let node_min_v = vecmin(lows)
let node_max_v = vecmax(highs)
let node_headroom_v = v(vdda)[0] - node_max_v
print cc_plate_min_v cc_plate_max_v node_min_v node_max_v node_headroom_v
.endc
.end
