// Controller testbench

`timescale 1ns/1ps

module test_ctrl;

  localparam real PERIOD = 1000.0 / 14.0;
  localparam real VREF = 1.6;
  localparam real VCM = 0.8;

  // TOP moves 1.5 mV for one LSB of plate weight, and one C_C step moves the
  // lower-part weight by 0.15 LSB. The values only set the trim range (+/-48 mV).
  localparam real TOP_LSB = 1.5e-3;
  localparam real CC_STEP = 0.15;

  // Schedule counted in rising edges after the RST_N release
  localparam int CAL_START = 3;
  localparam int SIDE_N_START = 37;
  localparam int FIRST_FRAME = 71;

  logic clk = 1'b0;
  logic rst_n;
  logic comp;

  logic [9:0] dout;
  logic drdy, cal_done, cal_err, sample, drv_on, rst_top, cmp_en;
  logic [3:0] h_p, h_n;
  logic [1:0] cs_p, cs_n;
  logic [2:0] m_p, m_n, l_p, l_n;
  logic dmy_p, dmy_n;
  logic [4:0] cc_p, cc_n;
  logic mid_cm_p, mid_lo_p, mid_hi_p, low_lo_p, low_hi_p;
  logic mid_cm_n, mid_lo_n, mid_hi_n, low_lo_n, low_hi_n;

  ginkgo_ctrl dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  wire [4:0] resets_p = {mid_cm_p, mid_lo_p, mid_hi_p, low_lo_p, low_hi_p};
  wire [4:0] resets_n = {mid_cm_n, mid_lo_n, mid_hi_n, low_lo_n, low_hi_n};
  wire [9:0] code_p = {h_p, m_p, l_p};
  wire [9:0] code_n = {h_n, m_n, l_n};
  wire [5:0] lower_p = {m_p, l_p};
  wire [5:0] lower_n = {m_n, l_n};
  wire [62:0] all_outputs = {dout, drdy, cal_done, cal_err, sample, drv_on, rst_top, cmp_en,
                             h_p, cs_p, m_p, l_p, dmy_p, cc_p, resets_p,
                             h_n, cs_n, m_n, l_n, dmy_n, cc_n, resets_n};

  localparam logic [4:0] RESET_CM_LO = 5'b10010, RESET_LO_LO = 5'b01010, RESET_HI_HI = 5'b00101;
  localparam logic [4:0] RESET_CM_HI = 5'b10001;

  // Results
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("  FAIL %s", what);
    end
  endtask

  // Model of the two TOP nodes
  real vin_p = VCM, vin_n = VCM;
  real balance_p = 16.0, balance_n = 16.0;
  real offset = 0.0;
  real planted = 0.0;

  function automatic real scale(input real balance, input int cc);
    return 1.0 + (balance - cc) * CC_STEP / 64.0;
  endfunction

  // Track or hold the sampled plates
  real level_h_p [4], level_h_n [4], level_cs_p [2], level_cs_n [2];

  always @(drv_on, sample, h_p, h_n, cs_p, cs_n, vin_p, vin_n) begin
    for (int i = 0; i < 4; i++)
      if (drv_on === 1'b1) begin
        level_h_p[i] = h_p[i] ? 1.0 : 0.0;
        level_h_n[i] = h_n[i] ? 1.0 : 0.0;
      end else if (sample === 1'b1) begin
        level_h_p[i] = vin_p / VREF;
        level_h_n[i] = vin_n / VREF;
      end
    for (int i = 0; i < 2; i++)
      if (drv_on === 1'b1) begin
        level_cs_p[i] = cs_p[i] ? 1.0 : 0.0;
        level_cs_n[i] = cs_n[i] ? 1.0 : 0.0;
      end else if (sample === 1'b1) begin
        level_cs_p[i] = vin_p / VREF;
        level_cs_n[i] = vin_n / VREF;
      end
  end

  function automatic real charge_p();
    real q = 0.0;
    for (int i = 0; i < 4; i++)
      q += level_h_p[i] * (64 << i);
    q += 32.0 * (level_cs_p[0] + level_cs_p[1]);
    q += scale(balance_p, cc_p) * (8 * m_p + l_p + dmy_p);
    return q;
  endfunction

  function automatic real charge_n();
    real q = 0.0;
    for (int i = 0; i < 4; i++)
      q += level_h_n[i] * (64 << i);
    q += 32.0 * (level_cs_n[0] + level_cs_n[1]);
    q += scale(balance_n, cc_n) * (8 * m_n + l_n + dmy_n);
    return q;
  endfunction

  // Freeze the charge when the TOP reset opens
  real reference_p = 0.0, reference_n = 0.0;

  always @(negedge rst_top) begin
    reference_p = charge_p();
    reference_n = charge_n();
  end

  // Residual offset planted directly while a search runs
  function automatic real planted_volts();
    if (dut.mode == 2'd1 && dut.cal_cycle >= 6'd14)
      return planted * CC_STEP * TOP_LSB;
    return 0.0;
  endfunction

  // Comparator decides in the low half when enabled and holds its output,
  // which is made unknown after every rising edge so that a read of a stale
  // decision shows up as X
  real difference;

  always @(negedge clk)
    if (cmp_en === 1'b1) begin
      difference = TOP_LSB * ((charge_p() - reference_p) - (charge_n() - reference_n)) + offset + planted_volts();
      #2 comp = (difference > 0.0);
    end

  always @(posedge clk)
    #1 comp = 1'bx;

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Expected results, computed from the model's weights
  function automatic bit comparator(input real difference_volts);
    return difference_volts > 0.0;
  endfunction

  function automatic int expect_trim(input bit side, input real scale_other);
    int code = 0;
    for (int b = 5; b >= 0; b--) begin
      int trial = code | (1 << b);
      real step_other = TOP_LSB * scale_other * (trial - 32);
      bit result = comparator((side ? step_other : -step_other) + offset);
      // The trim code is the last one that leaves the side under test ahead
      if (side ? !result : result)
        code = trial;
    end
    return code;
  endfunction

  function automatic int expect_flip(input bit side, input bit search_b, input real balance,
                                     input real scale_other, input int trim);
    int code = 0;
    for (int b = 4; b >= 0; b--) begin
      int trial = code | (1 << b);
      real step_test = TOP_LSB * 64.0 * (scale(balance, trial) - 1.0);
      real step_other = TOP_LSB * scale_other * (trim - 32);
      real step_planted = planted * CC_STEP * TOP_LSB;
      bit result;
      if (search_b)
        step_test = -step_test;
      result = comparator((side ? step_other - step_test : step_test - step_other) + offset + step_planted);
      // Last code at which the lower part still outweighs bit 6 (search A) or not (search B)
      if (side ^ search_b ? !result : result)
        code = trial;
    end
    return code;
  endfunction

  function automatic int expect_code(input real vd, input int cc_p_value, input int cc_n_value);
    real scale_p = scale(balance_p, cc_p_value);
    real scale_n = scale(balance_n, cc_n_value);
    real sampled_p = 1024.0 * (VCM + vd / 2.0) / VREF + 32.0 * scale_p;
    real sampled_n = 1024.0 * (VCM - vd / 2.0) / VREF + 32.0 * scale_n;
    int code = 0;
    for (int b = 9; b >= 0; b--) begin
      int trial = code | (1 << b);
      int inverse = 1023 - trial;
      real q_p = 64.0 * (trial >> 6) + 32.0 + scale_p * ((trial & 63) + 1);
      real q_n = 64.0 * (inverse >> 6) + 32.0 + scale_n * (inverse & 63);
      if (!comparator(TOP_LSB * ((q_p - sampled_p) - (q_n - sampled_n)) + offset))
        code = trial;
    end
    return code;
  endfunction

  // Edge count and schedule
  int edge_count = 0;
  int release_edge = 0;
  bit monitor_on = 1'b0;

  always @(posedge clk)
    edge_count++;

  function automatic int edge_number();
    return edge_count - release_edge;
  endfunction

  // Violations seen by the monitors
  int unknown_errors, idle_errors, calibration_errors, reset_conflicts;
  int frame_errors, decision_errors, sample_errors, cut_errors;
  int side_p_start, side_n_start, done_edge;
  logic [9:0] previous_code_p;
  logic [4:0] pre_cc;
  logic [4:0] stored_p_seen;

  task automatic clear_monitors();
    unknown_errors = 0;
    idle_errors = 0;
    calibration_errors = 0;
    reset_conflicts = 0;
    frame_errors = 0;
    decision_errors = 0;
    sample_errors = 0;
    cut_errors = 0;
    side_p_start = -1;
    side_n_start = -1;
    done_edge = -1;
  endtask

  task automatic note(inout int counter, input bit bad, input string what);
    if (bad) begin
      if (counter < 3)
        $display("  at edge %0d: %s", edge_number(), what);
      counter++;
    end
  endtask

  // Check that no two resets of one node are on together
  function automatic bit conflict(input logic [4:0] resets);
    return (resets[4] + resets[3] + resets[2] > 1) || (resets[1] && resets[0]);
  endfunction

  // Monitor after each rising edge
  always @(posedge clk) begin : rising_monitor
    int n, c, k, trial, bit_index;
    bit side, test, pre, search_a, search_b;
    logic [9:0] allowed;
    #0.5;
    if (!monitor_on)
      disable rising_monitor;
    n = edge_number();
    note(unknown_errors, $isunknown(all_outputs), "unknown output");
    note(reset_conflicts, conflict(resets_p) || conflict(resets_n), "two resets on one node");

    if (n < CAL_START) begin
      note(idle_errors, {rst_top, resets_p, resets_n} !== {1'b1, RESET_CM_LO, RESET_CM_LO}, "idle resets");
      note(idle_errors, {sample, drv_on, cmp_en, drdy, cal_done, cal_err} !== 6'b010000, "idle flags");
      note(idle_errors, {code_p, code_n, cs_p, cs_n, dmy_p, dmy_n} !== 0, "idle codes");
      note(idle_errors, {cc_p, cc_n} !== {5'd16, 5'd16}, "idle C_C codes");
    end else if (n < FIRST_FRAME) begin
      side = (n >= SIDE_N_START);
      c = n - (side ? SIDE_N_START : CAL_START);
      test = (c >= 2) && (c % 2 == 1);
      pre = (c >= 2) && (c % 2 == 0);
      trial = (c - 2) / 2;
      search_a = (c >= 2) && (trial >= 6) && (trial <= 10);
      search_b = (c >= 2) && (trial >= 11);
      if (side_p_start < 0 && cs_p == 2'b10 && lower_n == 6'b100000)
        side_p_start = n;
      if (side_n_start < 0 && lower_p == 6'b100000 && lower_n == 6'b000000)
        side_n_start = n;
      if (n == SIDE_N_START)
        stored_p_seen = cc_p;

      note(calibration_errors, {sample, drv_on, drdy, cal_done} !== 4'b0100, "calibration flags");
      note(calibration_errors, {cs_p, cs_n} !== 4'b1010, "C_S levels");
      note(calibration_errors, {h_p[3:1], h_n[3:1]} !== 6'b0, "H bits 9..7");
      note(calibration_errors, cmp_en !== test, "comparator enable");
      note(calibration_errors, rst_top !== !test, "TOP reset at the edge");
      begin
        logic [3:0] h_s, h_o;
        logic [5:0] lower_s, lower_o;
        logic dmy_s, dmy_o;
        logic [4:0] cc_s, cc_o, resets_s, resets_o;
        logic [4:0] expect_resets_s;
        logic [5:0] expect_lower_s;
        logic expect_h6;
        {h_s, lower_s, dmy_s, cc_s, resets_s} = side ? {h_n, lower_n, dmy_n, cc_n, resets_n} : {h_p, lower_p, dmy_p, cc_p, resets_p};
        {h_o, lower_o, dmy_o, cc_o, resets_o} = side ? {h_p, lower_p, dmy_p, cc_p, resets_p} : {h_n, lower_n, dmy_n, cc_n, resets_n};

        // Side under test
        expect_resets_s = search_a ? RESET_LO_LO : search_b ? RESET_HI_HI : RESET_CM_LO;
        expect_h6 = (search_a && !test) || (search_b && test);
        expect_lower_s = ((search_a && test) || (search_b && !test)) ? 6'b111111 : 6'b000000;
        note(calibration_errors, h_s[0] !== expect_h6, "bit 6 of the side under test");
        note(calibration_errors, {lower_s, dmy_s} !== {expect_lower_s, expect_lower_s[0]}, "lower part of the side under test");
        note(calibration_errors, resets_s !== (test ? 5'b0 : expect_resets_s), "resets of the side under test");
        if (!search_a && !search_b)
          note(calibration_errors, cc_s !== 5'd16, "C_C code during the offset null");
        else if (test)
          note(calibration_errors, cc_s !== pre_cc, "C_C code moved at the test edge");
        pre_cc = cc_s;

        // Other side
        note(calibration_errors, {h_o, dmy_o} !== 5'b0, "other side still");
        note(calibration_errors, resets_o !== (test ? 5'b0 : RESET_CM_LO), "resets of the other side");
        if (!test)
          note(calibration_errors, lower_o !== 6'b100000, "trim pre level");
        else if (search_a || search_b)
          note(calibration_errors, lower_o !== (side ? dut.trim_n : dut.trim_p), "trim code in a search");
        note(calibration_errors, cc_o !== (side ? stored_p_seen : 5'd16), "C_C code of the other side");
      end
    end else begin
      k = (n - FIRST_FRAME) % 14;
      if (done_edge < 0 && cal_done === 1'b1)
        done_edge = n;
      note(frame_errors, cal_done !== 1'b1, "CAL_DONE low in a frame");
      note(frame_errors, drdy !== (k == 0 && n > FIRST_FRAME), "DRDY");
      note(frame_errors, {drv_on, cmp_en} !== {2{k >= 4}}, "driver and comparator enables");
      note(frame_errors, {rst_top, resets_p, resets_n} !== (k <= 2 ? {1'b1, RESET_CM_HI, RESET_CM_LO} : 11'b0), "resets");
      note(frame_errors, {cs_p, cs_n, dmy_p, dmy_n} !== 6'b101010, "C_S and dummy levels");
      note(frame_errors, {cc_p, cc_n} !== {dut.cc_p, dut.cc_n} || cc_p !== stored_p_seen, "C_C codes");
      if (k <= 3) begin
        note(frame_errors, {lower_p, lower_n} !== {6'b011111, 6'b100000}, "sampling pattern");
        if (n > FIRST_FRAME)
          note(frame_errors, h_p !== previous_code_p[9:6], "H moved while sampling");
      end else begin
        note(frame_errors, code_n !== ~code_p, "side N complement");
        if (k == 4)
          note(decision_errors, code_p !== 10'b1000000000, "first code");
        else begin
          bit_index = 14 - k;
          allowed = (10'b1 << bit_index) | (10'b1 << (bit_index - 1));
          note(decision_errors, ((code_p ^ previous_code_p) & ~allowed) != 0, "a bit moved outside its edge");
          note(decision_errors, code_p[bit_index - 1] !== 1'b1, "next trial bit");
        end
      end
      if (k == 0 && n > FIRST_FRAME)
        note(decision_errors, dout[9:1] !== previous_code_p[9:1], "DOUT against the last code");
      previous_code_p = code_p;
    end
  end

  // Monitor after each falling edge
  always @(negedge clk) begin : falling_monitor
    int n, c, k;
    #0.5;
    if (!monitor_on)
      disable falling_monitor;
    n = edge_number();
    note(unknown_errors, $isunknown(all_outputs), "unknown output");
    note(reset_conflicts, conflict(resets_p) || conflict(resets_n), "two resets on one node");
    if (n >= CAL_START && n < FIRST_FRAME) begin
      c = n - (n >= SIDE_N_START ? SIDE_N_START : CAL_START);
      note(cut_errors, {rst_top, resets_p != 0, resets_n != 0} !== {3{c < 2}}, "resets after the falling edge");
      note(sample_errors, sample !== 1'b0, "SAMPLE in calibration");
    end else if (n >= FIRST_FRAME) begin
      k = (n - FIRST_FRAME) % 14;
      note(sample_errors, sample !== (k <= 2), "SAMPLE");
    end
  end

  // Reset and release at a phase of the clock period
  task automatic restart(input real phase);
    rst_n = 1'b0;
    monitor_on = 1'b0;
    repeat (3) @(posedge clk);
    #(phase * PERIOD);
    clear_monitors();
    release_edge = edge_count;
    rst_n = 1'b1;
    monitor_on = 1'b1;
  endtask

  task automatic wait_for_calibration(output bit finished);
    finished = 1'b0;
    for (int i = 0; i < 200 && !finished; i++) begin
      @(posedge clk);
      #1;
      finished = (cal_done === 1'b1);
    end
  endtask

  task automatic report_monitors(input string name);
    check(unknown_errors == 0, {name, ": no unknown output"});
    check(reset_conflicts == 0, {name, ": no two resets on one node"});
    check(idle_errors == 0, {name, ": idle lines until the calibration"});
    check(calibration_errors == 0, {name, ": calibration trial patterns"});
    check(cut_errors == 0, {name, ": resets cut at the falling edge of a pre cycle"});
    check(frame_errors == 0, {name, ": frame lines"});
    check(decision_errors == 0, {name, ": decisions only at the edges of cycles 5..13 and 0"});
    check(sample_errors == 0, {name, ": SAMPLE edges"});
  endtask

  // Calibrate once and compare with the model
  task automatic calibrate(input string name, input real bal_p, input real bal_n,
                           input real comparator_offset, input real planted_steps, input real phase);
    bit finished;
    int trim_p, flip_a_p, flip_b_p, stored_p;
    int trim_n, flip_a_n, flip_b_n, stored_n;
    bit error;
    $display("%s: balance %0.2f / %0.2f, offset %0.3f mV, planted %0.2f steps",
             name, bal_p, bal_n, comparator_offset * 1e3, planted_steps);
    balance_p = bal_p;
    balance_n = bal_n;
    offset = comparator_offset;
    planted = planted_steps;
    restart(phase);
    wait_for_calibration(finished);
    check(finished, {name, ": CAL_DONE rises"});

    trim_p = expect_trim(1'b0, scale(bal_n, 16));
    flip_a_p = expect_flip(1'b0, 1'b0, bal_p, scale(bal_n, 16), trim_p);
    flip_b_p = expect_flip(1'b0, 1'b1, bal_p, scale(bal_n, 16), trim_p);
    stored_p = (flip_a_p + flip_b_p + 1) >> 1;
    trim_n = expect_trim(1'b1, scale(bal_p, stored_p));
    flip_a_n = expect_flip(1'b1, 1'b0, bal_n, scale(bal_p, stored_p), trim_n);
    flip_b_n = expect_flip(1'b1, 1'b1, bal_n, scale(bal_p, stored_p), trim_n);
    stored_n = (flip_a_n + flip_b_n + 1) >> 1;
    error = trim_p == 0 || trim_p == 63 || trim_n == 0 || trim_n == 63
         || flip_a_p == 0 || flip_a_p == 31 || flip_b_p == 0 || flip_b_p == 31
         || flip_a_n == 0 || flip_a_n == 31 || flip_b_n == 0 || flip_b_n == 31;

    $display("  side P: trim %0d flips %0d %0d stored %0d (model %0d %0d %0d %0d)",
             dut.trim_p, dut.flip_a_p, dut.flip_b_p, cc_p, trim_p, flip_a_p, flip_b_p, stored_p);
    $display("  side N: trim %0d flips %0d %0d stored %0d (model %0d %0d %0d %0d)",
             dut.trim_n, dut.flip_a_n, dut.flip_b_n, cc_n, trim_n, flip_a_n, flip_b_n, stored_n);
    check({dut.trim_p, dut.flip_a_p, dut.flip_b_p, cc_p} === {6'(trim_p), 5'(flip_a_p), 5'(flip_b_p), 5'(stored_p)},
          {name, ": side P codes match the model"});
    check({dut.trim_n, dut.flip_a_n, dut.flip_b_n, cc_n} === {6'(trim_n), 5'(flip_a_n), 5'(flip_b_n), 5'(stored_n)},
          {name, ": side N codes match the model"});
    check(cal_err === error, {name, ": CAL_ERR matches the model"});
    check(side_p_start == CAL_START && side_n_start == SIDE_N_START && done_edge == FIRST_FRAME,
          $sformatf("%s: side P from edge %0d, side N from edge %0d, CAL_DONE at edge %0d",
                    name, side_p_start, side_n_start, done_edge));
    check(side_n_start - side_p_start <= 40 && done_edge - side_n_start <= 40,
          $sformatf("%s: %0d and %0d cycles a side, 40 at most", name,
                    side_n_start - side_p_start, done_edge - side_n_start));
  endtask

  // Convert a list of inputs after a calibration, each against the model
  task automatic convert(input string name, input real inputs [], output int codes []);
    codes = new[inputs.size()];
    vin_p = VCM + inputs[0] / 2.0;
    vin_n = VCM - inputs[0] / 2.0;
    for (int i = 0; i < inputs.size(); i++) begin
      @(posedge drdy);
      #1;
      codes[i] = dout;
      if (i + 1 < inputs.size()) begin
        vin_p = VCM + inputs[i + 1] / 2.0;
        vin_n = VCM - inputs[i + 1] / 2.0;
      end
      check(codes[i] == expect_code(inputs[i], cc_p, cc_n),
            $sformatf("%s: %0.3f V gives %0d, model %0d", name, inputs[i], codes[i], expect_code(inputs[i], cc_p, cc_n)));
    end
    repeat (2) @(posedge clk);
  endtask

  initial begin
    real inputs [];
    int codes [];
    real phases [5];
    real balance_up, balance_down;
    real volts, bal_p, bal_n;
    string name;

    phases = '{0.02, 0.25, 0.5, 0.75, 0.98};
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #2;
    check(!$isunknown(all_outputs), "outputs known while RST_N is asserted");

    // Reset synchronizer
    $display("reset release at five phases of CLK");
    foreach (phases[i]) begin
      calibrate($sformatf("release at %0.2f of the period", phases[i]), 16.0, 16.0, 1e-6, 0.0, phases[i]);
      report_monitors($sformatf("release at %0.2f", phases[i]));
    end

    // Asynchronous assertion during a conversion
    $display("RST_N asserted in the middle of a frame");
    repeat (20) @(posedge clk);
    #(0.3 * PERIOD);
    monitor_on = 1'b0;
    rst_n = 1'b0;
    #0.001;
    check({rst_top, resets_p, resets_n, sample, drv_on, cmp_en, cal_done, drdy} === {1'b1, RESET_CM_LO, RESET_CM_LO, 5'b01000}
          && {code_p, code_n, cs_p, cs_n, dmy_p, dmy_n} === 0 && {cc_p, cc_n} === {5'd16, 5'd16},
          "RST_N asserts the idle lines at once");

    // Known rounding of the stored code
    $display("balance 10.01, no offset");
    calibrate("balance 10.01 side P", 10.01, 10.01, 1e-6, 0.0, 0.5);
    check(dut.flip_a_p == 10 && dut.flip_b_p == 10 && cc_p == 10, "balance 10.01 gives flips 10 and 10 and stores 10 (side P)");
    check(cc_n == 10, "balance 10.01 stores 10 (side N, trim residual present)");
    calibrate("balance 10.01 side N", 10.01, 10.01, -1e-6, 0.0, 0.5);
    check(dut.flip_a_n == 10 && dut.flip_b_n == 10 && cc_n == 10, "balance 10.01 gives flips 10 and 10 and stores 10 (side N)");
    check(cc_p == 10, "balance 10.01 stores 10 (side P, trim residual present)");

    $display("balance 15.55 with a residual offset of 2.5 steps");
    calibrate("residual +2.5 side P", 15.55, 15.55, 1e-6, 2.5, 0.5);
    check(dut.flip_a_p == 18 && dut.flip_b_p == 13 && cc_p == 16, "residual +2.5: side P flips 18 and 13, stores 16");
    calibrate("residual -2.5 side P", 15.55, 15.55, 1e-6, -2.5, 0.5);
    check(dut.flip_a_p == 13 && dut.flip_b_p == 18 && cc_p == 16, "residual -2.5: side P flips 13 and 18, stores 16");
    calibrate("residual +2.5 side N", 15.55, 15.55, -1e-6, 2.5, 0.5);
    check(dut.flip_a_n == 13 && dut.flip_b_n == 18 && cc_n == 16, "residual +2.5: side N flips 13 and 18, stores 16");
    calibrate("residual -2.5 side N", 15.55, 15.55, -1e-6, -2.5, 0.5);
    check(dut.flip_a_n == 18 && dut.flip_b_n == 13 && cc_n == 16, "residual -2.5: side N flips 18 and 13, stores 16");

    // Six direction cases: offsets of +/-20 mV with bridge errors of +/-1 LSB,
    // then +/-2 LSB. The trim leaves up to one LSB of offset (6.7 C_C steps),
    // which at 2 LSB of bridge error can push a flip code to the end of its range.
    for (int size = 1; size <= 2; size++) begin
      $display("offsets of +/-20 mV and bridge errors of +/-%0d LSB", size);
      balance_up = 16.0 + size / CC_STEP;
      balance_down = 16.0 - size / CC_STEP;
      for (int o = 0; o < 2; o++)
        for (int e = 0; e < 2; e++) begin
          volts = o ? -20e-3 : 20e-3;
          bal_p = e ? balance_down : balance_up;
          bal_n = e ? balance_up : balance_down;
          name = $sformatf("offset %0.0f mV, bridge P %s%0d N %s%0d LSB", volts * 1e3,
                           e ? "-" : "+", size, e ? "+" : "-", size);
          calibrate(name, bal_p, bal_n, volts, 0.0, 0.5);
          check(magnitude(dut.trim_p - (32.0 + volts / (TOP_LSB * scale(bal_n, 16)))) < 1.0,
                {name, ": side P trim cancels the offset"});
          check(magnitude(dut.trim_n - (32.0 - volts / (TOP_LSB * scale(bal_p, cc_p)))) < 1.0,
                {name, ": side N trim cancels the offset"});
          check(cal_err === 1'b1 || (magnitude(cc_p - bal_p) <= 1.0 && magnitude(cc_n - bal_n) <= 1.0),
                $sformatf("%s: stored %0d and %0d for balances %0.2f and %0.2f, or CAL_ERR",
                          name, cc_p, cc_n, bal_p, bal_n));
          check(cal_err === 1'b0, {name, ": calibrates without CAL_ERR"});
        end
    end

    // Ends of the ranges
    $display("searches and trims at the ends of their ranges");
    calibrate("balance P above 31", 35.0, 16.0, 1e-6, 0.0, 0.5);
    check(cal_err === 1'b1 && (dut.flip_a_p == 31 || dut.flip_b_p == 31), "balance P above 31 sets CAL_ERR");
    calibrate("balance N below 0", 16.0, -4.0, 1e-6, 0.0, 0.5);
    check(cal_err === 1'b1 && (dut.flip_a_n == 0 || dut.flip_b_n == 0), "balance N below 0 sets CAL_ERR");
    calibrate("offset 60 mV", 16.0, 16.0, 60e-3, 0.0, 0.5);
    check(cal_err === 1'b1 && dut.trim_p == 63 && dut.trim_n == 0, "offset of 60 mV pins both trims and sets CAL_ERR");

    // Conversions with an ideal DAC
    $display("conversions with an ideal DAC");
    calibrate("ideal DAC", 16.0, 16.0, 1e-6, 0.0, 0.5);
    check(cc_p == 16 && cc_n == 16, "ideal DAC stores 16 on both sides");
    inputs = '{1.37, -1.43, -0.87, -0.29, 0.23, 0.81, 0.0, 1.599, -1.599, 0.5};
    convert("ideal DAC", inputs, codes);
    check(codes[0] == 949, "1.37 V converts to 949");
    check(codes[1] == 53, "-1.43 V converts to 53");
    check(codes[7] == 1022 && codes[8] == 0, "inputs near full scale convert to 1022 and 0");
    report_monitors("ideal DAC");

    // Conversions after calibrating bridge errors and offset
    $display("conversions after calibrating bridge errors and an offset");
    calibrate("bridge errors", 20.3, 11.7, -5e-3, 0.0, 0.5);
    inputs = '{1.37, -1.43, -0.87, -0.29, 0.23, 0.81};
    convert("bridge errors", inputs, codes);
    report_monitors("bridge errors");

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // Stop a run that hangs
  initial begin
    repeat (100000) @(posedge clk);
    $display("  FAIL cycle limit reached");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish(0);
  end

endmodule
