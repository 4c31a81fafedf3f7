comparator decision delay and energy
.include ../../cells/comparator.sp
.option method=gear

* Clock of each mode
* A conversion decision evaluates for half of the 71.4 ns period. A calibration
* decision gets the same 35.7 ns and 107.1 ns of reset before it.
.param period=71.4n evaluation=35.7n vdiff=0.3m calmode=0

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcal cal 0 dc {calmode*vddd}

* Gate the clock as the analog top does
vsys sys 0 pulse({vddd} 0 10n 150p 150p {evaluation-150p} {period})
xgate sys 0 0 0 vddd vddd clk sky130_fd_sc_hd__nor2_1

* Toggle the input sign during every reset
vsign sign 0 pulse(-1 1 {10n+evaluation+1n} 1n 1n {period-1n} {2*period})
bp srcp 0 v={vcm}+v(sign)*{vdiff/2}
bn srcn 0 v={vcm}-v(sign)*{vdiff/2}
rp srcp inp 1k
cp inp 0 2.2p
rn srcn inn 1k
cn inn 0 2.2p

xdut inp inn clk cal q vdda 0 comparator
xload q 0 0 vddd vddd qbuf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set internal = ( dp dn xp xn fdp fdn )

* Run the conversion mode at 0.3 mV, then the calibration mode at 0.3 mV and 1 uV
foreach run 1 2 3
  if $run = 1
    echo "conversion mode, 0.3 mV"
    let cycle = 71.4n
  end
  if $run = 2
    echo "calibration mode, 0.3 mV"
    alterparam calmode = 1
    alterparam period = 142.8n
    reset
    let cycle = 142.8n
  end
  if $run = 3
    echo "calibration mode, 1 uV"
    alterparam vdiff = 1u
    reset
    let cycle = 142.8n
  end
  set cycle = "$&cycle"
  save v(clk) v(q) v(sign) v(vdda) i(vdda) v(xdut.dp) v(xdut.dn) v(xdut.xp) v(xdut.xn) v(xdut.fdp) v(xdut.fdn) v(inp) v(inn) v(srcp) v(srcn)
  * The maximum step is 50 ps. With 1 ns the solver stepped across the flip of
  * the output latch and set Q before either latch input rose, 1.8 ns early at
  * tt, and a 20 ps maximum stops with "timestep too small" at a clock edge.
  let stop = 10n + 5*$cycle
  tran 20p $&stop 0 50p
  let half = v(vdda)[0]/2
  let rail = v(vdda)[0]

  * Time each decision from its clock edge and check its sign
  let worst = 0
  let wrong = 0
  let reset_worst = 0
  let unreset = 0
  * A failed measure keeps its old value, so both edges are cleared first.
  foreach edge 2 3 4 5
    let clock_edge = -1
    let output_edge = -1
    meas tran clock_edge when v(clk)=$&half rise=$edge
    meas tran output_edge when v(q)=$&half cross=1 td=$&clock_edge
    if clock_edge < 0 or output_edge < clock_edge
      echo "error: no decision after clock edge $edge"
      let wrong = wrong + 1
    end
    let delay = output_edge - clock_edge
    if delay > worst
      let worst = delay
    end
    let end_of_evaluation = clock_edge + 34n
    meas tran settled find v(q) at=$&end_of_evaluation
    meas tran polarity find v(sign) at=$&end_of_evaluation
    if (settled > half) ne (polarity > 0)
      let wrong = wrong + 1
    end

    * Time the reset until every internal node stays within 10 mV of VDDA
    * A node still outside the band at the next clock edge voids the figure.
    meas tran reset_edge when v(clk)=$&half fall=1 td=$&clock_edge
    let next_edge = clock_edge + $cycle - 0.5n
    foreach node $internal
      let away = abs(v(xdut.$node) - rail)
      meas tran away_most max away from=$&reset_edge to=$&next_edge
      meas tran away_end find away at=$&next_edge
      if away_end > 10m
        echo "error: $node still $&away_end V from VDDA at the end of the reset after clock edge $edge"
        let unreset = unreset + 1
      else
        if away_most > 10m
          meas tran back when away=10m cross=last from=$&reset_edge to=$&next_edge
          if back - reset_edge > reset_worst
            let reset_worst = back - reset_edge
          end
        end
      end
    end
  end

  * Integrate supply charge over two whole cycles
  let from = 10n + $cycle
  let to = from + 2*$cycle
  meas tran charge integ i(vdda) from=$&from to=$&to
  let energy = -charge*v(vdda)[0]/2*1e12

  * Find the highest internal node, kicked above VDDA by the clock
  let peak = 0
  foreach node $internal
    meas tran node_peak max v(xdut.$node)
    if node_peak > peak
      let peak = node_peak
    end
  end

  * Keep the figures of the run across the analyses
  let delay = worst*1e9
  let reset = reset_worst*1e9
  if wrong > 0 or unreset > 0
    echo "error: $&wrong decisions missing or wrong, $&unreset nodes not reset, no figures for this run"
  else
    set delay{$run} = "$&delay"
    set energy{$run} = "$&energy"
    set peak{$run} = "$&peak"
    set reset{$run} = "$&reset"
  end
  set wrong{$run} = "$&wrong"

  * Find the kickback on the source impedance
  if $run = 1
    let kick_diff = (v(inp) - v(inn)) - (v(srcp) - v(srcn))
    let kick_common = (v(inp) + v(inn))/2 - (v(srcp) + v(srcn))/2
    meas tran kick_diff_high max kick_diff from=81.4n
    meas tran kick_diff_low min kick_diff from=81.4n
    meas tran kick_common_high max kick_common from=81.4n
    meas tran kick_common_low min kick_common from=81.4n
    let kick_diff_mv = 1000*max(kick_diff_high, -kick_diff_low)
    let kick_common_mv = 1000*max(kick_common_high, -kick_common_low)
    set kick_diff = "$&kick_diff_mv"
    set kick_common = "$&kick_common_mv"
  end
end

* Report both modes
echo "wrong = $wrong1"
echo "wrong_cal = $wrong2"
echo "wrong_1uv_cal = $wrong3"
if $?delay1
  echo "delay_ns = $delay1"
  echo "energy_pj = $energy1"
  echo "peak_v = $peak1"
  echo "reset_ns = $reset1"
end
echo "kick_diff_mv = $kick_diff"
echo "kick_common_mv = $kick_common"
if $?delay2
  echo "delay_cal_ns = $delay2"
  echo "energy_cal_pj = $energy2"
  echo "peak_cal_v = $peak2"
  echo "reset_cal_ns = $reset2"
end
if $?delay3
  echo "delay_1uv_cal_ns = $delay3"
end
.endc
.end
