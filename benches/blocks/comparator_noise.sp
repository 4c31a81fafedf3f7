comparator input noise estimate
.include ../../cells/comparator.sp
.option method=gear
.option sparse

* Supplies and ideal inputs, so no source noise is counted
* The input sits at input_dc, the offset of the comparator, so that it is balanced.
.param input_dc = 0
.param calmode = 0
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vin inp common dc {input_dc} ac 1
vcommon common 0 {vcm}
vinn inn 0 {vcm}
vcal cal 0 dc {calmode*vddd}

* Gate the clock as the analog top does, evaluating in the operating point
* The first evaluation follows 108 ns of reset, the time a calibration decision
* gets, so that the far capacitors start from VDDA in both modes.
vsys sys 0 dc 0 pulse({vddd} 0 108n 150p 150p 35.55n 142.8n)
xgate sys 0 0 0 vddd vddd clk sky130_fd_sc_hd__nor2_1

xdut inp inn clk cal q vdda 0 comparator
xload q 0 0 vddd vddd qbuf sky130_fd_sc_hd__buf_2

* Hold the integrating nodes for the operating point only
* The 1 MH chokes open above a few hertz, so the held nodes keep their own
* impedance in the noise analysis. The resistors stay open during the transient.
* The far plates are held too, since in the conversion mode only an off switch
* and a small pull-up join them to the rest of the cell.
vholddp holddp 0 {vdd}
vholddn holddn 0 {vdd}
vholdxp holdxp 0 {vdd}
vholdxn holdxn 0 {vdd}
vholdfp holdfp 0 {vdd}
vholdfn holdfn 0 {vdd}
lholddp holddp chokedp 1meg
lholddn holddn chokedn 1meg
lholdxp holdxp chokexp 1meg
lholdxn holdxn chokexn 1meg
lholdfp holdfp chokefp 1meg
lholdfn holdfn chokefn 1meg
rholddp chokedp xdut.dp 1e15 noisy=0
rholddn chokedn xdut.dn 1e15 noisy=0
rholdxp chokexp xdut.xp 1e15 noisy=0
rholdxn chokexn xdut.xn 1e15 noisy=0
rholdfp chokefp xdut.fdp 1e15 noisy=0
rholdfn chokefn xdut.fdn 1e15 noisy=0

.control
set num_threads=1
set holds = ( rholddp rholddn rholdxp rholdxn rholdfp rholdfn )

* Run the conversion mode, then the calibration mode
foreach calmode 0 1
  set mode = conversion
  if $calmode = 1
    set mode = calibration
    alterparam calmode = 1
    reset
  end
  set sound = 1

  * Time the integration window with both inputs at VCM
  echo "$mode mode: transient for the integration window"
  tran 10p 144n 0 0.5n
  set tranplot = $curplot
  let common_dp = (v(xdut.dp) + v(xdut.dn))/2
  let common_x = (v(xdut.xp) + v(xdut.xn))/2
  let common_far = (v(xdut.fdp) + v(xdut.fdn))/2
  let half = v(vdda)[0]/2
  let edge = -1
  let settle = -1
  meas tran edge when v(clk)=$&half rise=1
  meas tran settle when common_x=$&half fall=1 td=$&edge
  if edge < 0 or settle < edge
    echo "error: $mode mode, integration window not found"
    set sound = 0
  end

  * Freeze three points of the window and refer the noise to the input
  set total = 0
  if $sound = 1
    let window = settle - edge
    set window = "$&window"
    set edge = "$&edge"
    echo "$mode mode: integration window $window s"
    foreach fraction 0.25 0.5 0.75
      setplot $tranplot
      let when = $edge + $fraction*$window
      meas tran hold_d find common_dp at=$&when
      meas tran hold_x find common_x at=$&when
      meas tran hold_far find common_far at=$&when
      meas tran hold_tail find v(xdut.tail) at=$&when
      set hold_d = "$&hold_d"
      set hold_x = "$&hold_x"
      set hold_far = "$&hold_far"
      set hold_tail = "$&hold_tail"
      alter vholddp dc = $hold_d
      alter vholddn dc = $hold_d
      alter vholdxp dc = $hold_x
      alter vholdxn dc = $hold_x
      alter vholdfp dc = $hold_far
      alter vholdfn dc = $hold_far
      foreach hold $holds
        alter $hold resistance = 1m
      end

      * Check the frozen point against the transient
      * The tail is the one node of the integrating path left to the solver. A
      * sound point puts it within 0.1 mV of the transient, so 5 mV flags a point
      * that does not stand for the window.
      op
      let drift = abs(v(xdut.tail) - $hold_tail)
      if drift > 5m
        echo "error: $mode mode, point $fraction of the window, tail at $&v(xdut.tail) V in the operating point against $hold_tail V"
        set sound = 0
      end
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
      echo "$mode mode, point $fraction of the window: dp $hold_d V, x $hold_x V, far $hold_far V, density $&white V/rtHz at 1 GHz, weighted variance $&sum V^2"

      * Reject a variance that is not a number or is out of scale
      * (1 mV)^2 is 40 times the conversion mode's variance. A node that floats
      * in the operating point gave 3.3e9 V^2, so a point above it is not used.
      if sum > 0 and sum < 1e-6
        set total = "$total + $&sum"
      else
        echo "error: $mode mode, point $fraction of the window, variance $&sum V^2 is not sound"
        set sound = 0
      end
      foreach hold $holds
        alter $hold resistance = 1e15
      end
    end
  end

  * Keep the mode's figures across the analyses
  if $sound = 1
    let noise = 1e6*sqrt(($total)/3)
    let window_ns = $window*1e9
    if $calmode = 1
      set noise_cal = "$&noise"
      set window_cal = "$&window_ns"
    else
      set noise_conversion = "$&noise"
      set window_conversion = "$&window_ns"
    end
  else
    echo "error: $mode mode has no sound estimate, no figure"
  end
end

* Report the mean of the three points of each mode as an estimate
echo "estimate from .noise at frozen points, not a periodic noise analysis"
if $?noise_conversion
  echo "window_ns = $window_conversion"
  echo "noise_uv = $noise_conversion"
end
if $?noise_cal
  echo "window_cal_ns = $window_cal"
  echo "noise_cal_uv = $noise_cal"
end
.endc
.end
