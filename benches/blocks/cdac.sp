DAC bit weights
.include ../../cells/cdac.sp

* bottom plates of side P stepped by VREF one group at a time
.param step=1.6
vh9 h9 0 pwl(0 0 10n 0 10.1n {step})
vh8 h8 0 pwl(0 0 20n 0 20.1n {step})
vh7 h7 0 pwl(0 0 30n 0 30.1n {step})
vh6 h6 0 pwl(0 0 40n 0 40.1n {step})
vsa sa 0 pwl(0 0 50n 0 50.1n {step})
vm5 m5 0 pwl(0 0 60n 0 60.1n {step})
vm4 m4 0 pwl(0 0 70n 0 70.1n {step})
vm3 m3 0 pwl(0 0 80n 0 80.1n {step})
vl2 l2 0 pwl(0 0 90n 0 90.1n {step})
vl1 l1 0 pwl(0 0 100n 0 100.1n {step})
vl0 l0 0 pwl(0 0 110n 0 110.1n {step})
vd d 0 pwl(0 0 120n 0 120.1n {step})
vsb sb 0 0

* C_C at code 16: bit 4 on, the others tied to MID
vc4 c4 0 0
vc3 c3 midp 0
vc2 c2 midp 0
vc1 c1 midp 0
vc0 c0 midp 0

* side N held still
vqn qn 0 0

xdac topp midp lowp h9 h8 h7 h6 sa sb m5 m4 m3 l2 l1 l0 d c4 c3 c2 c1 c0
+ topn midn lown qn qn qn qn qn qn qn qn qn qn qn qn qn qn qn qn qn qn 0 cdac

* leak paths for the operating point only
rt topp 0 1e15
rm midp 0 1e15
rl lowp 0 1e15
rtn topn 0 1e15
rmn midn 0 1e15
rln lown 0 1e15

.tran 0.1n 125n
.control
run
let lsb = (v(topp)[0] - v(topp)[0])
meas tran d0 find v(topp) at=5n
meas tran d9 find v(topp) at=15n
meas tran d8 find v(topp) at=25n
meas tran d7 find v(topp) at=35n
meas tran d6 find v(topp) at=45n
meas tran ds find v(topp) at=55n
meas tran d5 find v(topp) at=65n
meas tran d4 find v(topp) at=75n
meas tran d3 find v(topp) at=85n
meas tran d2 find v(topp) at=95n
meas tran d1 find v(topp) at=105n
meas tran dz find v(topp) at=115n
meas tran dd find v(topp) at=124n
let lsb = (d6 - d7) / 64
let w9 = (d9 - d0) / lsb
let w8 = (d8 - d9) / lsb
let w7 = (d7 - d8) / lsb
let w_cs = (ds - d6) / lsb
let w5 = (d5 - ds) / lsb
let w4 = (d4 - d5) / lsb
let w3 = (d3 - d4) / lsb
let w2 = (d2 - d3) / lsb
let w1 = (d1 - d2) / lsb
let w0 = (dz - d1) / lsb
let w_dummy = (dd - dz) / lsb
let lower = w5 + w4 + w3 + w2 + w1 + w0 + w_dummy
let bridge_error_lsb = lower - 64
let lsb_mv = lsb * 1000
print w9 w8 w7 w_cs w5 w4 w3 w2 w1 w0 w_dummy lower bridge_error_lsb lsb_mv
.endc
.end
