// Ginkgo bridge weight trials for d_cosim

`timescale 1ns/1ps

// The lines leave in three ports of at most 23 bits, in the order of q, because
// the Icarus shim of ngspice keeps a port in one 32-bit word and hangs on a
// wider one. Each port maps to its nodes most significant bit first.
module bridge_cosim (input [2:0] din, output [16:0] q_status, output [22:0] q_side_p, output [22:0] q_side_n);

  // Run the calibration through the conversion wrapper, which also reports it
  wire [16:0] ctrl_status;
  wire [22:0] ctrl_side_p, ctrl_side_n;

  ginkgo_cosim conversion (.din, .q_status(ctrl_status), .q_side_p(ctrl_side_p), .q_side_n(ctrl_side_n));

  wire clk = din[2];
  wire cal_done = ctrl_status[5];
  wire cal_err = ctrl_status[4];
  wire [4:0] cc_p = ctrl_side_p[9:5];
  wire [4:0] cc_n = ctrl_side_n[9:5];

  // Trial sequencer: a set-up cycle, then pre, test and hold cycles of
  // trials P1, P2, N1 and N2, then everything stays where it is
  localparam int LAST_STEP = 13;
  int step;
  int trial;
  int phase;
  logic side;
  logic cut;
  real pre_time;

  always @(posedge clk or negedge cal_done)
    if (!cal_done)
      step <= 0;
    else if (step < LAST_STEP)
      step <= step + 1;

  always_comb begin
    trial = (step == 0) ? 0 : (step >= LAST_STEP) ? 3 : (step - 1) / 3;
    phase = (step == 0) ? 0 : (step >= LAST_STEP) ? 2 : (step - 1) % 3;
    side = (trial >= 2);
  end

  // Cut the resets at the falling edge of a pre cycle
  always @(negedge clk or negedge cal_done)
    if (!cal_done)
      cut <= 1'b0;
    else
      cut <= (step >= 1) && (step < LAST_STEP) && (phase == 0);

  // Lines of the side under test and of the other side
  logic [3:0] h_s;
  logic [5:0] lower_s, lower_o;
  logic dmy_s;
  logic [4:0] resets_s, resets_o;
  logic [4:0] cc_s, cc_o;
  logic [5:0] trim;
  logic resets_on;

  always_comb begin
    resets_on = (phase == 0) && !cut;
    cc_s = side ? cc_n : cc_p;
    cc_o = side ? cc_p : cc_n;
    trim = side ? conversion.ctrl.trim_n : conversion.ctrl.trim_p;
    if (phase == 0) begin
      h_s = 4'b0001;
      lower_s = 6'b000000;
      dmy_s = 1'b0;
      lower_o = 6'b100000;
    end else begin
      h_s = 4'b0000;
      lower_s = (trial % 2 == 0) ? 6'b111111 : 6'b000000;
      dmy_s = (trial % 2 == 0);
      lower_o = trim;
    end
    resets_s = resets_on ? 5'b01010 : 5'b00000;
    resets_o = resets_on ? 5'b10010 : 5'b00000;
  end

  wire [22:0] trial_s = {h_s, 2'b10, lower_s, dmy_s, cc_s, resets_s};
  wire [22:0] trial_o = {4'b0000, 2'b10, lower_o, 1'b0, cc_o, resets_o};
  wire [22:0] trial_p = side ? trial_o : trial_s;
  wire [22:0] trial_n = side ? trial_s : trial_o;

  // Sample low, drivers on, comparator idle so that it does not kick TOP
  wire [6:0] trial_flags = {1'b0, 1'b1, cal_err, 1'b0, 1'b1, resets_on, 1'b0};

  assign {q_status, q_side_p, q_side_n} = cal_done ? {10'd0, trial_flags, trial_p, trial_n}
                                                   : {ctrl_status, ctrl_side_p, ctrl_side_n};

  // Report the edges of each trial
  always @(posedge clk)
    if (cal_done && step < LAST_STEP) begin
      if (step % 3 == 0)
        pre_time = $realtime;
      if (step % 3 == 1)
        $display("\nginkgo: trial %s %0d pre %0.3f test %0.3f", (step >= 6) ? "n" : "p", (step / 3) % 2 + 1, pre_time, $realtime);
    end

endmodule
