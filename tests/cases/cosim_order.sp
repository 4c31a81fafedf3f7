cosim bit order check of the controller lines

* The idle lines and the first pre cycle of the calibration are known
* patterns that tell every port, and every bit within a port, apart.

.include ../../benches/controller.sp
.model ginkgo_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ginkgo_cosim.vvp"]

vdd vddd 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 50n 100p 100p 35.614n 71.4286n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 100n 0 100.1n {vddd})
rrst rst_source rst_n 50
rcomp comp 0 50

xcontroller clk rst_n comp
+ q73 q72 q71 q70 q69 q68 q67 q66 q65 q64 q63 q62 q61 q60 q59 q58
+ q57 q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42
+ q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26
+ q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vddd 0 controller

.control
tran 1n 320n
linearize

* Decode the three ports at 40 ns (idle) and 290 ns (first pre cycle of side P, before its cut)
let order_errors = 0
foreach sample_index 40 290
  let status = 0
  let side_p = 0
  let side_n = 0
  foreach node 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73
    let status = status + (v(q$node)[$sample_index] gt vddd[0] / 2) * 2^($node - 56)
  end
  foreach node 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55
    let side_p = side_p + (v(q$node)[$sample_index] gt vddd[0] / 2) * 2^($node - 28)
  end
  foreach node 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
    let side_n = side_n + (v(q$node)[$sample_index] gt vddd[0] / 2) * 2^$node
  end
  echo "ports at $sample_index ns: status $&status side_p $&side_p side_n $&side_n"
  if $sample_index = 40
    let order_errors = order_errors + (status ne 13) + (side_p ne 16960) + (side_n ne 16960)
  else
    let order_errors = order_errors + (status ne 13) + (side_p ne 8405568) + (side_n ne 10502720)
  end
end
print order_errors
.endc
.end
