ginkgo-bridge input sweep over the whole range
.include ginkgo_bridge.sp
.model ginkgo_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ginkgo_cosim.vvp"]

* timing, cycles of the 14 MHz clock
.param period=71.428571n
.param tclock=300n
.param trelease={tclock + 10.25*period}
.param tframes={tclock + 93*period}
.param levels=17
.param tend={tframes + levels*1u + 2*period}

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

* staircase from -VREF to +VREF in steps of VREF/8, one frame a level
* Each level starts half a frame before its frame and ramps in the last nanosecond.
.func frames_in(t) {(t - tframes + 500n) / 1u}
.func level(t) {min(levels - 1, max(0, floor(frames_in(t)) + max(0, frames_in(t) - floor(frames_in(t)) - 0.999) / 0.001))}
.func vdiff(t) {vref * (level(t) / 8 - 1)}
binp inp_src 0 v = {vcm} + vdiff(time) / 2
binn inn_src 0 v = {vcm} - vdiff(time) / 2
rinp inp_src vinp 100
rinn inn_src vinn 100

xdut vinp vinn vref vcm vdda vddd 0 clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy cal_done cal_err ginkgo_bridge

* times for the control block, in ns
vtframes tframes_ns 0 {tframes*1e9}
vtlevels levels_count 0 {levels}

.save v(xdut.xana.midp) v(xdut.xana.midn) v(xdut.xana.lowp) v(xdut.xana.lown) v(vdda)
+ v(inp_src) v(inn_src) v(tframes_ns) v(levels_count)
.tran 1n {tend}

.control
run
let frames = v(tframes_ns)[0]
let vdiff = v(inp_src) - v(inn_src)

* write the input for scripts/measure.py, which finds the schedule in it
wrdata inputs.txt vdiff

* find the lowest and highest MID and LOW over the frames
let first = frames*1e-9
let last = (frames + 1000*v(levels_count)[0])*1e-9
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
print mid_p_min mid_p_max mid_n_min mid_n_max low_p_min low_p_max low_n_min low_n_max
print node_min_v node_max_v node_headroom_v
.endc
.end
