comparator offset by staircase search
.include ../cells/comparator.sp
.option method=gear
.param mc_mm_switch=1

* Build the input staircase, up then down, one step a cycle
* Each step starts in the middle of the reset half before its evaluation.
.param period=71.4n origin=10n
.param nsteps=33 delta=2m upstart=-32m downstart=32m
.func stair(k) {k < nsteps - 0.5 ? upstart + k*delta : downstart - (k - nsteps)*delta}
.func clip(k) {max(0, min(k, 2*nsteps - 1))}
.func level(u) {stair(clip(floor(u) - 1)) + (stair(clip(floor(u))) - stair(clip(floor(u) - 1)))*min((u - floor(u))*period/1n, 1)}

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Gate the clock as the analog top does
vsys sys 0 pulse({vddd} 0 {origin} 150p 150p {period/2 - 150p} {period})
xgate sys 0 0 0 vddd vddd clk sky130_fd_sc_hd__nor2_1

* Drive both inputs through the source impedance of a DAC top node
bdiff diff 0 v=level((time - origin)/period + 0.5)
bp srcp 0 v={vcm} + v(diff)/2
bn srcn 0 v={vcm} - v(diff)/2
rp srcp inp 1k
cp inp 0 2.2p
rn srcn inn 1k
cn inn 0 2.2p

* Measure the conversion mode, with CAL low
xdut inp inn clk 0 q vdda 0 comparator
xload q 0 0 vddd vddd qbuf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(q) v(vdda)
set failed = 0

* Run the coarse pass of 2 mV steps over +/-32 mV
echo "coarse pass"
set steps = 33
set delta = 2m
set upstart = -32m
set downstart = 32m
tran 50p 4.73u 0 1n
linearize v(q) v(vdda)
let half = v(vdda)[0]/2
let grid = time[1] - time[0]
let k = 0
let kup = -1
let kdown = -1
while k < 2*$steps
  let sample = v(q)[floor((10n + k*71.4n + 34.7n)/grid)]
  if k < $steps
    if kup < 0 and sample > half
      let kup = k
    end
  else
    if kdown < 0 and sample < half
      let kdown = k
    end
  end
  let k = k + 1
end
if kup < 1 or kdown < $steps + 1
  echo "error: coarse flip outside the staircase (up step $&kup, down step $&kdown)"
  set failed = 1
end
let up = $upstart + kup*$delta - $delta/2
let down = $downstart - (kdown - $steps)*$delta + $delta/2
echo "coarse flips: up $&up V, down $&down V"

* Run the fine pass of 0.1 mV steps around each coarse flip
echo "fine pass"
let up = up - 1.5m
let down = down + 1.5m
set steps = 31
set delta = 0.1m
set upstart = "$&up"
set downstart = "$&down"
alterparam nsteps = $steps
alterparam delta = $delta
alterparam upstart = $upstart
alterparam downstart = $downstart
reset
tran 50p 4.45u 0 1n
linearize v(q) v(vdda)
let half = v(vdda)[0]/2
let grid = time[1] - time[0]
let k = 0
let kup = -1
let kdown = -1
while k < 2*$steps
  let sample = v(q)[floor((10n + k*71.4n + 34.7n)/grid)]
  if k < $steps
    if kup < 0 and sample > half
      let kup = k
    end
  else
    if kdown < 0 and sample < half
      let kdown = k
    end
  end
  let k = k + 1
end
if kup < 1 or kdown < $steps + 1
  echo "error: fine flip outside the staircase (up step $&kup, down step $&kdown)"
  set failed = 1
end
let up = $upstart + kup*$delta - $delta/2
let down = $downstart - (kdown - $steps)*$delta + $delta/2
echo "fine flips: up $&up V, down $&down V"

* Report the mean flip point, input referred as V(INP) - V(INN)
if $failed = 0
  let offset_mv = 1000*(up + down)/2
  print offset_mv
else
  echo "error: offset search failed, no figure"
end
.endc
.end
