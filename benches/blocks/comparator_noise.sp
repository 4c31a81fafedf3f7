comparator input noise estimate
.include ../../cells/comparator.sp
.option method=gear
.option sparse

* Supplies and ideal inputs, so no source noise is counted
* The input sits at input_dc, the offset of the comparator, so that it is balanced.
.param input_dc = 0
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vin inp common dc {input_dc} ac 1
vcommon common 0 {vcm}
vinn inn 0 {vcm}

* Gate the clock as the analog top does, evaluating in the operating point
vsys sys 0 dc 0 pulse({vddd} 0 2n 150p 150p 20n 40n)
xgate sys 0 0 0 vddd vddd clk sky130_fd_sc_hd__nor2_1

xdut inp inn clk q vdda 0 comparator
xload q 0 0 vddd vddd qbuf sky130_fd_sc_hd__buf_2

* Hold the integrating nodes for the operating point only
* The 1 MH chokes open above a few hertz, so the held nodes keep their own
* impedance in the noise analysis. The resistors stay open during the transient.
vholddp holddp 0 {vdd}
vholddn holddn 0 {vdd}
vholdxp holdxp 0 {vdd}
vholdxn holdxn 0 {vdd}
lholddp holddp chokedp 1meg
lholddn holddn chokedn 1meg
lholdxp holdxp chokexp 1meg
lholdxn holdxn chokexn 1meg
rholddp chokedp xdut.dp 1e15 noisy=0
rholddn chokedn xdut.dn 1e15 noisy=0
rholdxp chokexp xdut.xp 1e15 noisy=0
rholdxn chokexn xdut.xn 1e15 noisy=0

.control
set num_threads=1

* Time the integration window with both inputs at VCM
echo "transient for the integration window"
tran 10p 12n 0 0.5n
let common_dp = (v(xdut.dp) + v(xdut.dn))/2
let common_x = (v(xdut.xp) + v(xdut.xn))/2
let half = v(vdda)[0]/2
let edge = -1
let settle = -1
meas tran edge when v(clk)=$&half rise=1
meas tran settle when common_x=$&half fall=1
if edge < 0 or settle < edge
  echo "error: integration window not found"
  quit 1
end
let window = settle - edge
set window = "$&window"
set edge = "$&edge"
echo "integration window $window s"

* Freeze three points of the window and refer the noise to the input
set total = 0
foreach fraction 0.25 0.5 0.75
  setplot tran1
  let when = $edge + $fraction*$window
  meas tran hold_d find common_dp at=$&when
  meas tran hold_x find common_x at=$&when
  set hold_d = "$&hold_d"
  set hold_x = "$&hold_x"
  alter vholddp dc = $hold_d
  alter vholddn dc = $hold_d
  alter vholdxp dc = $hold_x
  alter vholdxn dc = $hold_x
  alter rholddp resistance = 1m
  alter rholddn resistance = 1m
  alter rholdxp resistance = 1m
  alter rholdxn resistance = 1m
  noise v(xdut.xp, xdut.xn) vin dec 20 1k 100g
  setplot previous

  * Weight the input density by the window, sinc squared, and integrate
  let density = inoise_spectrum*inoise_spectrum
  let x = pi*frequency*$window
  let weighted = density*(sin(x)/x)*(sin(x)/x)
  let i = 1
  let sum = 0
  while i < length(frequency)
    let sum = sum + (weighted[i] + weighted[i-1])/2*(frequency[i] - frequency[i-1])
    let i = i + 1
  end
  let white = sqrt(density[length(frequency) - 41])
  echo "point $fraction of the window: dp $hold_d V, x $hold_x V, density $&white V/rtHz at 1 GHz, weighted variance $&sum V^2"
  set total = "$total + $&sum"
  alter rholddp resistance = 1e15
  alter rholddn resistance = 1e15
  alter rholdxp resistance = 1e15
  alter rholdxn resistance = 1e15
end

* Report the mean of the three points as an estimate
let noise_uv = 1e6*sqrt(($total)/3)
let window_ns = $window*1e9
echo "estimate from .noise at frozen points, not a periodic noise analysis"
print window_ns noise_uv
.endc
.end
