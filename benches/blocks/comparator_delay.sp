comparator decision delay and energy
.include ../../cells/comparator.sp
.option method=gear

.param period=71.4n vdiff=0.3m

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Gate the clock as the analog top does
vsys sys 0 pulse({vddd} 0 10n 150p 150p {period/2-150p} {period})
xgate sys 0 0 0 vddd vddd clk sky130_fd_sc_hd__nor2_1

* Toggle the input sign during every reset
vsign sign 0 pulse(-1 1 {10n+period/2+1n} 1n 1n {period-1n} {2*period})
bp srcp 0 v={vcm}+v(sign)*{vdiff/2}
bn srcn 0 v={vcm}-v(sign)*{vdiff/2}
rp srcp inp 1k
cp inp 0 2.2p
rn srcn inn 1k
cn inn 0 2.2p

xdut inp inn clk q vdda 0 comparator
xload q 0 0 vddd vddd qbuf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(clk) v(q) v(sign) v(vdda) i(vdda) v(xdut.dp) v(xdut.dn) v(xdut.xp) v(xdut.xn) v(inp) v(inn) v(srcp) v(srcn)
tran 20p 367n 0 1n
let half = v(vdda)[0]/2

* Time each decision from its clock edge and check its sign
let worst = 0
let wrong = 0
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
end

* Integrate supply charge over two whole cycles
meas tran charge integ i(vdda) from=81.4n to=224.2n
let energy_pj = -charge*v(vdda)[0]/2*1e12
let delay_ns = worst*1e9

* Find the highest internal node, kicked above VDDA by the clock
meas tran peak_dp max v(xdut.dp)
meas tran peak_dn max v(xdut.dn)
meas tran peak_xp max v(xdut.xp)
meas tran peak_xn max v(xdut.xn)
let peak_v = max(max(peak_dp, peak_dn), max(peak_xp, peak_xn))

* Find the kickback on the source impedance
let kick_diff = (v(inp) - v(inn)) - (v(srcp) - v(srcn))
let kick_common = (v(inp) + v(inn))/2 - (v(srcp) + v(srcn))/2
meas tran kick_diff_high max kick_diff from=81.4n
meas tran kick_diff_low min kick_diff from=81.4n
meas tran kick_common_high max kick_common from=81.4n
meas tran kick_common_low min kick_common from=81.4n
let kick_diff_mv = 1000*max(kick_diff_high, -kick_diff_low)
let kick_common_mv = 1000*max(kick_common_high, -kick_common_low)
if wrong > 0
  echo "error: $&wrong decisions missing or wrong, no delay figure"
  print wrong
else
  print wrong delay_ns energy_pj peak_v kick_diff_mv kick_common_mv
end
.endc
.end
