// Ginkgo bridge weight trials for d_cosim

`timescale 1ns/1ps

// The lines leave in three ports of at most 28 bits, in the order of q, because
// the Icarus shim of ngspice keeps a port in one 32-bit word and hangs on a
// wider one. Each port maps to its nodes most significant bit first.
module bridge_cosim (input [2:0] din, output [17:0] q_status, output [27:0] q_side_p, output [27:0] q_side_n);

  // Run the calibration through the conversion wrapper, which also reports it
  wire [17:0] ctrl_status;
  wire [27:0] ctrl_side_p, ctrl_side_n;

  ginkgo_cosim conversion (.din, .q_status(ctrl_status), .q_side_p(ctrl_side_p), .q_side_n(ctrl_side_n));

  wire clk = din[2];
  wire cal_done = ctrl_status[6];
  wire cal_err = ctrl_status[5];
  wire [4:0] cc_p = ctrl_side_p[14:10];
  wire [4:0] cc_n = ctrl_side_n[14:10];

  // Trials of each side, in the conditions of search A, search B and a conversion
  localparam int TRIALS = 7;
  localparam int LAST_STEP = 4 * TRIALS + 1;

  function automatic string trial_name(input int number);
    case (number)
      0: trial_name = "a_lower";
      1: trial_name = "a_bit6";
      2: trial_name = "b_lower";
      3: trial_name = "b_bit6";
      4: trial_name = "c_up";
      5: trial_name = "c_down";
      default: trial_name = "c_bit6";
    endcase
  endfunction

  // Count a set-up cycle, then a pre and a test cycle for each trial, P first
  int step;
  int trial;
  logic side;
  logic pre;
  logic cut;
  real pre_time;

  always @(posedge clk or negedge cal_done)
    if (!cal_done)
      step <= 0;
    else if (step < LAST_STEP)
      step <= step + 1;

  always_comb begin
    trial = (step == 0 || step >= LAST_STEP) ? TRIALS - 1 : ((step - 1) / 2) % TRIALS;
    side = (step > 2 * TRIALS);
    pre = (step == 0) || (step < LAST_STEP && (step - 1) % 2 == 0);
  end

  // Cut the resets at the falling edge of a pre cycle
  always @(negedge clk or negedge cal_done)
    if (!cal_done)
      cut <= 1'b0;
    else
      cut <= (step >= 1) && (step < LAST_STEP) && pre;

  // Patterns of the side under test: H bits, lower six bits and dummy
  // The conversion holds 32 LSB while MID is reset to VCM, with the dummy
  // at 1 on side P and 0 on side N, and the dummy never moves.
  logic [3:0] h_s;
  logic [5:0] lower_s, lower_o, held;
  logic dmy_s, dmy_held;
  logic [4:0] resets_s, resets_o, resets_trial;
  logic [4:0] cc_s, cc_o;
  logic [5:0] trim;
  logic [4:0] fine;
  logic resets_on;

  always_comb begin
    resets_on = pre && !cut;
    cc_s = side ? cc_n : cc_p;
    cc_o = side ? cc_p : cc_n;
    trim = side ? conversion.ctrl.trim_n : conversion.ctrl.trim_p;
    fine = side ? conversion.ctrl.fine_n : conversion.ctrl.fine_p;
    held = side ? conversion.ctrl.SAMPLE_N : conversion.ctrl.SAMPLE_P;
    dmy_held = !side;

    // Resets: {mid_cm, mid_lo, mid_hi, low_lo, low_hi}
    case (trial)
      0, 1:    resets_trial = 5'b01010;
      2, 3:    resets_trial = 5'b00101;
      default: resets_trial = side ? 5'b10010 : 5'b10001;
    endcase

    case (trial)
      0, 1: begin
        h_s = pre ? 4'b0001 : 4'b0000;
        lower_s = (!pre && trial == 0) ? 6'b111111 : 6'b000000;
        dmy_s = !pre && trial == 0;
      end
      2, 3: begin
        h_s = pre ? 4'b0000 : 4'b0001;
        lower_s = (!pre && trial == 2) ? 6'b000000 : 6'b111111;
        dmy_s = !(!pre && trial == 2);
      end
      default: begin
        h_s = (!pre && trial == 6) ? 4'b0001 : 4'b0000;
        lower_s = pre ? held : (trial == 4) ? 6'b111111 : (trial == 5) ? 6'b000000 : held;
        dmy_s = dmy_held;
      end
    endcase

    // The other side steps its trim as in calibration, and holds still in the conversion trials
    if (trial <= 3)
      lower_o = pre ? 6'b100000 : trim;
    else
      lower_o = side ? conversion.ctrl.SAMPLE_P : conversion.ctrl.SAMPLE_N;

    resets_s = resets_on ? resets_trial : 5'b00000;
    resets_o = resets_on ? ((trial <= 3) ? 5'b10010 : (side ? 5'b10001 : 5'b10010)) : 5'b00000;
  end

  wire dmy_o = (trial <= 3) ? 1'b0 : side;
  wire [4:0] fine_o = (trial <= 3 && !pre) ? fine : 5'b00000;
  wire [27:0] trial_s = {h_s, 2'b10, lower_s, dmy_s, cc_s, resets_s, 5'b00000};
  wire [27:0] trial_o = {4'b0000, 2'b10, lower_o, dmy_o, cc_o, resets_o, fine_o};
  wire [27:0] trial_p = side ? trial_o : trial_s;
  wire [27:0] trial_n = side ? trial_s : trial_o;

  // Sample low, drivers on, comparator idle so that it does not kick TOP
  wire [7:0] trial_flags = {1'b0, 1'b1, cal_err, 1'b0, 1'b1, resets_on, 1'b0, 1'b0};

  assign {q_status, q_side_p, q_side_n} = cal_done ? {10'd0, trial_flags, trial_p, trial_n}
                                                   : {ctrl_status, ctrl_side_p, ctrl_side_n};

  // Report the edges of each trial, at the edge that ends its pre cycle
  always @(posedge clk) begin
    if (cal_done && step >= 1 && step < LAST_STEP && pre)
      $display("\nginkgo: trial %s %s pre %0.3f test %0.3f", side ? "n" : "p", trial_name(trial), pre_time, $realtime);
    pre_time = $realtime;
  end

endmodule
