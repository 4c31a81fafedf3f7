ginkgo-bridge conversion of five DC inputs for the model agreement
.include ginkgo_bridge.sp
.model ginkgo_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ginkgo_cosim.vvp"]

* timing, cycles of the 14 MHz clock
.param period=71.428571n
.param tclock=300n
.param trelease={tclock + 3.25*period}
.param tframes={tclock + 86*period}
.param tend={tframes + 5*1u + 2*period}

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

* five differential inputs, one frame each; 0.2 V lies 0.5 LSB under the step from 575 to 576
.param vd0=-1.13 vd1=-0.41 vd2=0.2 vd3=0.67 vd4=1.29
.param tc1={tframes + 1*1u - 500n} tc2={tframes + 2*1u - 500n} tc3={tframes + 3*1u - 500n}
.param tc4={tframes + 4*1u - 500n}
vinp inp_src 0 pwl(0 {vcm + vd0/2} {tc1} {vcm + vd0/2} {tc1 + 1n} {vcm + vd1/2} {tc2} {vcm + vd1/2} {tc2 + 1n} {vcm + vd2/2}
+ {tc3} {vcm + vd2/2} {tc3 + 1n} {vcm + vd3/2} {tc4} {vcm + vd3/2} {tc4 + 1n} {vcm + vd4/2})
vinn inn_src 0 pwl(0 {vcm - vd0/2} {tc1} {vcm - vd0/2} {tc1 + 1n} {vcm - vd1/2} {tc2} {vcm - vd1/2} {tc2 + 1n} {vcm - vd2/2}
+ {tc3} {vcm - vd2/2} {tc3 + 1n} {vcm - vd3/2} {tc4} {vcm - vd3/2} {tc4 + 1n} {vcm - vd4/2})
rinp inp_src vinp 100
rinn inn_src vinn 100

xdut vinp vinn vref vcm vdda vddd 0 clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy cal_done cal_err ginkgo_bridge

.save v(inp_src) v(inn_src)
.tran 1n {tend}

.control
set num_threads=1
run
let vdiff = v(inp_src) - v(inn_src)

* write the input, in which scripts/agreement_bench.py finds the schedule
wrdata inputs.txt vdiff
.endc
.end
