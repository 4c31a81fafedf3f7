ginkgo-bridge conversion of six DC inputs
.include ginkgo_bridge.sp
.model ginkgo_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ginkgo_cosim.vvp"]

* timing, cycles of the 14 MHz clock
.param period=71.428571n
.param tclock=300n
.param trelease={tclock + 3.25*period}
.param tframes={tclock + 86*period}
.param tend={tframes + 6*1u + 2*period}

* supplies, ramped from zero
vvdda vdda 0 pwl(0 0 200n {vdd})
vvddd vddd 0 pwl(0 0 200n {vddd})
vvref vref_pin 0 pwl(0 0 200n {vref})
rvref vref_pin vref 1
cvref vref 0 2n
vvcm vcm_pin 0 pwl(0 0 200n {vcm})
rvcm vcm_pin vcm 10
cvcm vcm 0 2n

* clock and reset through real edges
vclk clk_pin 0 pulse(0 {vddd} {tclock} 100p 100p {period/2 - 100p} {period})
rclk clk_pin clk 50
vrst rst_pin 0 pwl(0 0 {trelease} 0 {trelease + 200p} {vddd})
rrst rst_pin rst_n 50

* six differential inputs, one frame each, changed half a frame before their frame
.param vd0=-1.43 vd1=-0.87 vd2=-0.29 vd3=0.23 vd4=0.81 vd5=1.37
.param tc1={tframes + 1*1u - 500n} tc2={tframes + 2*1u - 500n} tc3={tframes + 3*1u - 500n}
.param tc4={tframes + 4*1u - 500n} tc5={tframes + 5*1u - 500n}
vinp inp_src 0 pwl(0 {vcm + vd0/2} {tc1} {vcm + vd0/2} {tc1 + 1n} {vcm + vd1/2} {tc2} {vcm + vd1/2} {tc2 + 1n} {vcm + vd2/2}
+ {tc3} {vcm + vd2/2} {tc3 + 1n} {vcm + vd3/2} {tc4} {vcm + vd3/2} {tc4 + 1n} {vcm + vd4/2} {tc5} {vcm + vd4/2} {tc5 + 1n} {vcm + vd5/2})
vinn inn_src 0 pwl(0 {vcm - vd0/2} {tc1} {vcm - vd0/2} {tc1 + 1n} {vcm - vd1/2} {tc2} {vcm - vd1/2} {tc2 + 1n} {vcm - vd2/2}
+ {tc3} {vcm - vd2/2} {tc3 + 1n} {vcm - vd3/2} {tc4} {vcm - vd3/2} {tc4 + 1n} {vcm - vd4/2} {tc5} {vcm - vd4/2} {tc5 + 1n} {vcm - vd5/2})
rinp inp_src vinp 100
rinn inn_src vinn 100

xdut vinp vinn vref vcm vdda vddd 0 clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy cal_done cal_err ginkgo_bridge

* times for the control block, in ns
vtframes tframes_ns 0 {tframes*1e9}

.save v(xdut.xana.midp) v(xdut.xana.midn) v(xdut.xana.lowp) v(xdut.xana.lown) v(vdda) v(vref_pin)
+ i(vvdda) i(vvref) v(inp_src) v(inn_src) v(tframes_ns)
.tran 1n {tend}

.control
run
let frames = v(tframes_ns)[0]
let vdiff = v(inp_src) - v(inn_src)

* write the input for scripts/measure.py, which finds the schedule in it
wrdata inputs.txt vdiff

* measure power over the six conversion frames
let first = frames*1e-9
let last = (frames + 6000)*1e-9
let supply_power = -v(vdda)*i(vvdda) - v(vref_pin)*i(vvref)
meas tran average_power avg supply_power from=$&first to=$&last
let power_uw = average_power*1e6
print power_uw

* find the lowest and highest MID and LOW over the frames
meas tran mid_p_min min v(xdut.xana.midp) from=$&first to=$&last
meas tran mid_p_max max v(xdut.xana.midp) from=$&first to=$&last
meas tran mid_n_min min v(xdut.xana.midn) from=$&first to=$&last
meas tran mid_n_max max v(xdut.xana.midn) from=$&first to=$&last
meas tran low_p_min min v(xdut.xana.lowp) from=$&first to=$&last
meas tran low_p_max max v(xdut.xana.lowp) from=$&first to=$&last
meas tran low_n_min min v(xdut.xana.lown) from=$&first to=$&last
meas tran low_n_max max v(xdut.xana.lown) from=$&first to=$&last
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
let node_headroom_v = v(vdda)[length(v(vdda)) - 1] - node_max_v
print node_min_v node_max_v node_headroom_v
.endc
.end
