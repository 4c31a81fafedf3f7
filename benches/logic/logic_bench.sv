// Controller logic bench around the analog model

`timescale 1ns/1ps

module logic_bench;

  localparam real PERIOD = 1000.0 / 14.0;
  localparam int P = 0, N = 1;

  // Schedule in rising edges after the RST_N release (Controller, Start-up)
  localparam int CAL_START = 3;
  localparam int SIDE_N_START = 43;
  localparam int FIRST_FRAME = 83;
  localparam int SIDE_LIMIT = 40;

  // Trials of a side: coarse null 0..5, fine null 6..10, search A 11..15, search B 16..19
  localparam int FINE_TRIAL = 6;
  localparam int SEARCH_A_TRIAL = 11;
  localparam int SEARCH_B_TRIAL = 16;
  localparam int SEARCH_CYCLE = 2 * SEARCH_A_TRIAL;

  // Fine trim codes: the coarse null's test cycles, and side N in conversion cycles 4 to 13
  localparam int FINE_START = 8;
  localparam int CENTRE_FINE_N = 26;

  // Comparator noise of the noisy cases (design review V2)
  localparam real NOISE_V = 0.2e-3;

  // Noise of a calibration decision on the extracted array at ff_hot, in C_C steps of the
  // TOP difference (0.11 mV near code 16): the comparator's calibration mode and the kT/C
  // of the trial's TOP resets (65 uV between TOP_P and TOP_N at 85 C)
  localparam real CAL_NOISE_FF_HOT_V = 131.3e-6;
  localparam real KTC_FF_HOT_V = 65e-6;
  localparam real STEP_FF_HOT_V = 0.11e-3;
  localparam real CAL_NOISE_STEPS = $sqrt(CAL_NOISE_FF_HOT_V * CAL_NOISE_FF_HOT_V + KTC_FF_HOT_V * KTC_FF_HOT_V)
                                    / STEP_FF_HOT_V;
  localparam int CAL_NOISE_SEEDS = 50;

  // Tolerances with noise: a C_C step moves TOP by about 0.21 mV, so 0.2 mV rms of
  // noise can turn the last two decisions of a search and move a flip code by 2 steps
  localparam int NOISY_FLIP_STEPS = 2;
  localparam int NOISY_TRIM_CODES = 1;

  // A calibrated bridge keeps a residual of at most one C_C step a side, which moves
  // a code transition by less than 0.1 LSB; inputs nearer than this to a transition
  // may convert to either neighbour
  localparam real CODE_MARGIN = 0.25;

  // Limits by count
  localparam int CALIBRATION_EDGES = 200;
  localparam int RUN_EDGES = 15000;
  localparam int BISECTIONS = 40;
  localparam int REPORT_LIMIT = 3;

  logic clk = 1'b0;
  logic rst_n;
  logic comp, decision;

  logic [9:0] dout;
  logic drdy, cal_done, cal_err, sample, drv_on, rst_top, cmp_en, cmp_cal;
  logic [3:0] h_p, h_n;
  logic [1:0] cs_p, cs_n;
  logic [2:0] m_p, m_n, l_p, l_n;
  logic dmy_p, dmy_n;
  logic [4:0] cc_p, cc_n;
  logic mid_cm_p, mid_lo_p, mid_hi_p, low_lo_p, low_hi_p;
  logic mid_cm_n, mid_lo_n, mid_hi_n, low_lo_n, low_hi_n;
  logic [4:0] ft_p, ft_n;
  real vinp = 0.8, vinn = 0.8, slope_p = 0.0, slope_n = 0.0;

  ginkgo_ctrl ctrl (.*);
  ginkgo_model model (.*, .comp(decision));

  always #(PERIOD / 2.0) clk = ~clk;

  // Show each decision only from its falling edge to the next rising edge, so that
  // a read at an edge with no decision behind it shows up as an unknown line
  always @(posedge clk)
    #1 comp = 1'bx;

  always @(negedge clk)
    if (cmp_en === 1'b1)
      #2 comp = decision;

  wire [4:0] resets_p = {mid_cm_p, mid_lo_p, mid_hi_p, low_lo_p, low_hi_p};
  wire [4:0] resets_n = {mid_cm_n, mid_lo_n, mid_hi_n, low_lo_n, low_hi_n};
  wire [9:0] code_p = {h_p, m_p, l_p};
  wire [9:0] code_n = {h_n, m_n, l_n};
  wire [5:0] lower_p = {m_p, l_p};
  wire [5:0] lower_n = {m_n, l_n};
  wire [73:0] all_outputs = {dout, drdy, cal_done, cal_err, sample, drv_on, rst_top, cmp_en, cmp_cal,
                             h_p, cs_p, m_p, l_p, dmy_p, cc_p, resets_p, ft_p,
                             h_n, cs_n, m_n, l_n, dmy_n, cc_n, resets_n, ft_n};

  // Reset line order: mid_cm, mid_lo, mid_hi, low_lo, low_hi
  localparam logic [4:0] RESET_CM_LO = 5'b10010, RESET_LO_LO = 5'b01010, RESET_HI_HI = 5'b00101;
  localparam logic [4:0] RESET_CM_HI = 5'b10001;

  // Plate patterns in the model's order H9 H8 H7 H6 SA SB M5 M4 M3 L2 L1 L0 D, C_S at 10
  localparam logic [12:0] SEARCH_PRE = 13'b0001_10_000000_0;
  localparam logic [12:0] SEARCH_TEST = 13'b0000_10_111111_1;
  localparam logic [12:0] TRIM_PRE = 13'b0000_10_100000_0;
  localparam logic [12:0] TRIM_LOW = 13'b0000_10_000000_0;
  localparam logic [12:0] TRIM_HIGH = 13'b0000_10_111111_0;
  localparam logic [12:0] BIT_9 = 13'b1000_10_000000_0;

  // Results
  int checks = 0;
  int failures = 0;
  string case_name = "reset_held_low";

  task automatic check(input bit ok, input string item, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("  FAIL logic_bench/%s/%s: %s", case_name, item, detail);
    end
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Words of names and messages, chosen by if because Icarus pads the shorter
  // string literal of a conditional expression
  function automatic string choose(input bit condition, input string first, input string second);
    if (condition)
      return first;
    return second;
  endfunction

  function automatic string sign_word(input real x);
    return choose(x < 0.0, "minus_", "plus_");
  endfunction

  function automatic string side_word(input int side);
    return choose(side == P, "p", "n");
  endfunction

  // Design bridges, kept to restore them between cases
  real design_c_bu [2];

  // Measured DAC of the present case, from the model's own charge solver
  real weight_error [2][32];
  real search_step [2][32];
  real trim_step [2][32];
  real fine_step [2][32];
  real bit_9_step [2];
  real balance [2];
  bit in_range [2];

  // Step of TOP on one side between two plate patterns at a C_C code, from the
  // model's own solver. Call it only while RST_N holds every node at its reset level:
  // the solve leaves that side's nodes floating, and the model's first update after
  // the release closes the resets again and restores them.
  task automatic plate_step(input int side, input logic [4:0] code,
                            input logic [12:0] first, input logic [12:0] second, output real step);
    logic [4:0] saved_code;
    saved_code = model.cc_code[side];
    model.cc_code[side] = code;
    model.prepare_side(side);
    model.pattern_step(side, first, second, step);
    model.cc_code[side] = saved_code;
    model.prepare_side(side);
  endtask

  // Step of TOP on one side when its fine trim moves between two codes, with the plates
  // at the trim's pre level and the nodes released from the levels of a null. The model's
  // pattern_step holds the fine trim at 0, so its steps are repeated here with a fine code.
  // The same caution as for plate_step applies.
  task automatic fine_plate_step(input int side, input logic [4:0] code,
                                 input logic [4:0] first, input logic [4:0] second, output real step);
    logic [4:0] saved_code;
    saved_code = model.cc_code[side];
    model.cc_code[side] = code;
    model.prepare_side(side);
    model.v_top[side] = model.vcm;
    model.v_mid[side] = model.vcm;
    model.v_low[side] = 0.0;
    model.drive_plates(side, TRIM_PRE, 1, first);
    model.float_top[side] = 1;
    model.float_mid[side] = 1;
    model.float_low[side] = 1;
    model.q_top[side] = model.charge_top(side);
    model.q_mid[side] = model.charge_mid(side);
    model.q_low[side] = model.charge_low(side);
    model.drive_plates(side, TRIM_PRE, 1, second);
    model.settle(side);
    step = model.v_top[side] - model.vcm;
    model.cc_code[side] = saved_code;
    model.prepare_side(side);
  endtask

  // Weight error of bits 5..0 against bit 6, interpolated at a fractional C_C code
  task automatic error_at(input int side, input real position, output real error_lsb);
    int low;
    real fraction, first, second;
    low = $floor(position);
    if (low < 0)
      low = 0;
    if (low > 30)
      low = 30;
    fraction = position - low;
    model.conversion_weight_error(side, 5'(low), first);
    model.conversion_weight_error(side, 5'(low + 1), second);
    error_lsb = first + fraction * (second - first);
  endtask

  // Bisect C_BU of one side until the weight error at a C_C position meets a target
  task automatic plant(input int side, input real position, input real target_lsb);
    real low_c, high_c, middle_c, error_low, error_high, error_middle;
    low_c = 0.7 * design_c_bu[side];
    high_c = 1.3 * design_c_bu[side];
    model.c_bu[side] = low_c;
    model.prepare();
    error_at(side, position, error_low);
    model.c_bu[side] = high_c;
    model.prepare();
    error_at(side, position, error_high);
    if ((error_low - target_lsb) * (error_high - target_lsb) > 0.0) begin
      check(1'b0, "bridge_planted", $sformatf("side %s: %.3f LSB at code %.2f is outside %.3f to %.3f",
                                              choose(side == P, "P", "N"), target_lsb, position, error_low, error_high));
      model.c_bu[side] = design_c_bu[side];
      model.prepare();
      return;
    end
    for (int i = 0; i < BISECTIONS; i++) begin
      middle_c = (low_c + high_c) / 2.0;
      model.c_bu[side] = middle_c;
      model.prepare();
      error_at(side, position, error_middle);
      if ((error_middle - target_lsb) * (error_low - target_lsb) > 0.0) begin
        low_c = middle_c;
        error_low = error_middle;
      end else
        high_c = middle_c;
    end
    model.c_bu[side] = (low_c + high_c) / 2.0;
    model.prepare();
  endtask

  // Measure both sides: weight errors, balance, and the TOP steps of a search, a trim code
  // and a fine code
  task automatic measure_dac;
    real error, step, low_step, high_step;

    // Results pass through locals, because Icarus can crash when a task writes an
    // element of a two-dimensional array through an output argument
    for (int side = 0; side < 2; side++) begin
      for (int code = 0; code < 32; code++) begin
        model.conversion_weight_error(side, 5'(code), error);
        weight_error[side][code] = error;
        plate_step(side, 5'(code), SEARCH_PRE, SEARCH_TEST, step);
        search_step[side][code] = step;
        plate_step(side, 5'(code), TRIM_PRE, TRIM_LOW, low_step);
        plate_step(side, 5'(code), TRIM_PRE, TRIM_HIGH, high_step);
        trim_step[side][code] = (high_step - low_step) / 63.0;
        fine_plate_step(side, 5'(code), 5'd0, 5'd31, step);
        fine_step[side][code] = step / 31.0;
      end
      plate_step(side, 5'd16, TRIM_LOW, BIT_9, step);
      bit_9_step[side] = step;

      // Balance where the error crosses zero, extrapolated from the end pair outside the range
      in_range[side] = 1'b0;
      for (int code = 0; code < 31; code++)
        if (weight_error[side][code] >= 0.0 && weight_error[side][code + 1] < 0.0) begin
          balance[side] = code + weight_error[side][code] / (weight_error[side][code] - weight_error[side][code + 1]);
          in_range[side] = 1'b1;
        end
      if (!in_range[side] && weight_error[side][0] < 0.0)
        balance[side] = weight_error[side][0] / (weight_error[side][0] - weight_error[side][1]);
      else if (!in_range[side])
        balance[side] = 30 + weight_error[side][30] / (weight_error[side][30] - weight_error[side][31]);
    end
  endtask

  // Search step of a side at a fractional C_C code
  function automatic real search_step_at(input int side, input real position);
    int low;
    low = $floor(position);
    if (low < 0)
      low = 0;
    if (low > 30)
      low = 30;
    return search_step[side][low] + (position - low) * (search_step[side][low + 1] - search_step[side][low]);
  endfunction

  // Input-referred offset: the conversion compares G (DAC - input) with the threshold,
  // and G is twice the step of bit 9 over VREF
  function automatic real input_offset(input real threshold);
    return threshold * model.vref / (bit_9_step[P] + bit_9_step[N]);
  endfunction

  // Noiseless searches, each returning the last code before the decision flips.
  // A side is ahead when its TOP exceeds the other's by more than the threshold (side P)
  // or fails to (side N).
  function automatic bit ahead(input int side, input real difference, input real threshold);
    return (side == P) ? (difference > threshold) : !(difference > threshold);
  endfunction

  // Nulls: the last code of the other side's trim that leaves the side under test ahead,
  // with the other side's TOP at base + code x unit in the test cycle
  function automatic int noiseless_null(input int side, input int width, input real base,
                                        input real unit, input real threshold);
    int code = 0;
    for (int b = width - 1; b >= 0; b--) begin
      int trial = code | (1 << b);
      real other = base + trial * unit;
      if (ahead(side, (side == P) ? -other : other, threshold))
        code = trial;
    end
    return code;
  endfunction

  // First code of search B's window of 16 codes
  function automatic int window_base(input int flip_a);
    if (flip_a < 8)
      return 0;
    if (flip_a > 24)
      return 16;
    return flip_a - 8;
  endfunction

  // Search A keeps a code while the lower part still outweighs bit 6, search B while it
  // does not; search A runs over all 32 codes, search B over 16 from its window's base
  function automatic int noiseless_flip(input int side, input bit search_b, input int base, input int width,
                                        input real other, input real threshold);
    int offset = 0;
    for (int b = width - 1; b >= 0; b--) begin
      int trial = offset | (1 << b);
      real own = search_b ? -search_step[side][base + trial] : search_step[side][base + trial];
      bit side_ahead = ahead(side, (side == P) ? own - other : other - own, threshold);
      if (search_b ? !side_ahead : side_ahead)
        offset = trial;
    end
    return base + offset;
  endfunction

  // Fine code of the other side in search B: one above the null, held at the end of the range
  function automatic int search_b_fine(input int fine);
    return (fine == 31) ? 31 : fine + 1;
  endfunction

  // CAL_ERR rule of the flips of one side
  function automatic bit flips_fail(input int flip_a, input int flip_b);
    return (flip_a == 0 && flip_b == 0) || (flip_a == 31 && flip_b == 31);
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

  // Comparator threshold of the case, with a residual planted while the searches run
  real base_offset = 0.0;
  real planted_offset = 0.0;

  function automatic bit in_search(input int n);
    int c;
    if (n < CAL_START || n >= FIRST_FRAME)
      return 1'b0;
    c = n - (n >= SIDE_N_START ? SIDE_N_START : CAL_START);
    return c >= SEARCH_CYCLE;
  endfunction

  always @(posedge clk) begin
    #0.2;
    model.offset_v = base_offset + ((monitor_on && in_search(edge_number())) ? planted_offset : 0.0);
  end

  // Violations seen by the monitors
  int unknown_errors, idle_errors, calibration_errors, reset_conflicts;
  int frame_errors, decision_errors, sample_errors, cut_errors, cc_errors;
  int side_p_start, side_n_start, done_edge;
  logic [9:0] previous_code_p;
  logic [4:0] pre_cc;
  logic [4:0] stored_p_seen, stored_n_seen;

  task automatic clear_monitors;
    unknown_errors = 0;
    idle_errors = 0;
    calibration_errors = 0;
    reset_conflicts = 0;
    frame_errors = 0;
    decision_errors = 0;
    sample_errors = 0;
    cut_errors = 0;
    cc_errors = 0;
    side_p_start = -1;
    side_n_start = -1;
    done_edge = -1;
  endtask

  task automatic note(inout int counter, input bit bad, input string what);
    if (bad) begin
      if (counter < REPORT_LIMIT)
        $display("  at edge %0d: %s", edge_number(), what);
      counter++;
    end
  endtask

  // Check that no two resets of one node are on together
  function automatic bit conflict(input logic [4:0] resets);
    return (resets[4] + resets[3] + resets[2] > 1) || (resets[1] && resets[0]);
  endfunction

  // Steps of a side's calibration
  localparam int COARSE_NULL = 0, FINE_NULL = 1, SEARCH_A = 2, SEARCH_B = 3;

  function automatic int step_of_trial(input int trial);
    if (trial < FINE_TRIAL)
      return COARSE_NULL;
    if (trial < SEARCH_A_TRIAL)
      return FINE_NULL;
    if (trial < SEARCH_B_TRIAL)
      return SEARCH_A;
    return SEARCH_B;
  endfunction

  // Bit under trial, counted from the least significant bit of the step's code
  function automatic int trial_bit(input int trial);
    case (step_of_trial(trial))
      COARSE_NULL: return 5 - trial;
      FINE_NULL:   return 4 - (trial - FINE_TRIAL);
      SEARCH_A:    return 4 - (trial - SEARCH_A_TRIAL);
      default:     return 3 - (trial - SEARCH_B_TRIAL);
    endcase
  endfunction

  // Level of comp that keeps the trial bit (Controller, Direction of the search cases)
  function automatic logic keep_level(input int step, input int side);
    return (step == SEARCH_B) ? (side == N) : (side == P);
  endfunction

  // Codes of each side's searches, followed from the decisions that comp shows at each edge
  int follow_trim [2], follow_fine [2], follow_a [2], follow_b [2];

  task automatic follow_decision(input int n);
    int side, c, trial, mask;
    if (n - 1 < CAL_START || n - 1 >= FIRST_FRAME)
      return;
    side = (n - 1 >= SIDE_N_START) ? N : P;
    c = n - 1 - (side == N ? SIDE_N_START : CAL_START);
    if (c % 2 == 0)
      return;
    trial = c / 2;
    mask = 1 << trial_bit(trial);
    if (comp !== keep_level(step_of_trial(trial), side))
      case (step_of_trial(trial))
        COARSE_NULL: follow_trim[side] &= ~mask;
        FINE_NULL:   follow_fine[side] &= ~mask;
        SEARCH_A:    follow_a[side] &= ~mask;
        default:     follow_b[side] &= ~mask;
      endcase
  endtask

  task automatic follow_trial(input int side, input int c);
    int trial, mask;
    if (c == 0) begin
      follow_trim[side] = 0;
      follow_fine[side] = 0;
      follow_a[side] = 0;
      follow_b[side] = 0;
    end
    if (c % 2 == 1)
      return;
    trial = c / 2;
    mask = 1 << trial_bit(trial);
    case (step_of_trial(trial))
      COARSE_NULL: follow_trim[side] |= mask;
      FINE_NULL:   follow_fine[side] |= mask;
      SEARCH_A:    follow_a[side] |= mask;
      default:     follow_b[side] |= mask;
    endcase
  endtask

  function automatic int followed_stored(input int side);
    return (follow_a[side] + window_base(follow_a[side]) + follow_b[side] + 1) >> 1;
  endfunction

  // Monitor after each rising edge
  always @(posedge clk) begin : rising_monitor
    int n, c, k, trial, step, bit_index;
    bit side, test, search_a, search_b;
    logic [9:0] allowed;
    #0.5;
    if (!monitor_on)
      disable rising_monitor;
    n = edge_number();
    note(unknown_errors, $isunknown(all_outputs), "unknown output");
    note(reset_conflicts, conflict(resets_p) || conflict(resets_n), "two resets on one node");
    follow_decision(n);

    if (n < CAL_START) begin
      note(idle_errors, {rst_top, resets_p, resets_n} !== {1'b1, RESET_CM_LO, RESET_CM_LO}, "idle resets");
      note(idle_errors, {sample, drv_on, cmp_en, cmp_cal, drdy, cal_done, cal_err} !== 7'b0101000, "idle flags");
      note(idle_errors, {code_p, code_n, cs_p, cs_n, dmy_p, dmy_n} !== 0, "idle codes");
      note(idle_errors, {cc_p, cc_n} !== {5'd16, 5'd16}, "idle C_C codes");
      note(idle_errors, {ft_p, ft_n} !== 10'b0, "idle fine trims");
    end else if (n < FIRST_FRAME) begin
      side = (n >= SIDE_N_START);
      c = n - (side ? SIDE_N_START : CAL_START);
      test = (c % 2 == 1);
      trial = c / 2;
      step = step_of_trial(trial);
      search_a = (step == SEARCH_A);
      search_b = (step == SEARCH_B);
      follow_trial(side, c);
      if (side_p_start < 0 && cs_p == 2'b10 && lower_n == 6'b100000)
        side_p_start = n;
      if (side_n_start < 0 && lower_p == 6'b100000 && lower_n == 6'b000000)
        side_n_start = n;
      if (n == SIDE_N_START) begin
        stored_p_seen = cc_p;
        note(calibration_errors, cc_p !== followed_stored(P), "stored code of side P against its decisions");
      end

      note(calibration_errors, {sample, drv_on, drdy, cal_done} !== 4'b0100, "calibration flags");
      note(calibration_errors, {cs_p, cs_n} !== 4'b1010, "C_S levels");
      note(calibration_errors, {h_p[3:1], h_n[3:1]} !== 6'b0, "H bits 9..7");
      note(calibration_errors, cmp_en !== test, "comparator enable");
      note(calibration_errors, cmp_cal !== 1'b1, "comparator mode");
      note(calibration_errors, rst_top !== !test, "TOP reset at the edge");
      begin
        logic [3:0] h_s, h_o;
        logic [5:0] lower_s, lower_o;
        logic dmy_s, dmy_o;
        logic [4:0] cc_s, cc_o, resets_s, resets_o, ft_s, ft_o;
        logic [4:0] expect_resets_s;
        logic [5:0] expect_lower_s;
        logic expect_h6;
        {h_s, lower_s, dmy_s, cc_s, resets_s, ft_s} = side ? {h_n, lower_n, dmy_n, cc_n, resets_n, ft_n}
                                                           : {h_p, lower_p, dmy_p, cc_p, resets_p, ft_p};
        {h_o, lower_o, dmy_o, cc_o, resets_o, ft_o} = side ? {h_p, lower_p, dmy_p, cc_p, resets_p, ft_p}
                                                           : {h_n, lower_n, dmy_n, cc_n, resets_n, ft_n};

        // Side under test
        expect_resets_s = search_a ? RESET_LO_LO : search_b ? RESET_HI_HI : RESET_CM_LO;
        expect_h6 = (search_a && !test) || (search_b && test);
        expect_lower_s = ((search_a && test) || (search_b && !test)) ? 6'b111111 : 6'b000000;
        note(calibration_errors, h_s[0] !== expect_h6, "bit 6 of the side under test");
        note(calibration_errors, {lower_s, dmy_s} !== {expect_lower_s, expect_lower_s[0]}, "lower part of the side under test");
        note(calibration_errors, resets_s !== (test ? 5'b0 : expect_resets_s), "resets of the side under test");
        note(calibration_errors, ft_s !== 5'd0, "fine trim of the side under test");
        if (!search_a && !search_b)
          note(calibration_errors, cc_s !== 5'd16, "C_C code during the nulls");
        else if (test)
          note(calibration_errors, cc_s !== pre_cc, "C_C code moved at the test edge");
        if (search_a)
          note(calibration_errors, cc_s !== follow_a[side], "C_C trial code of search A");
        if (search_b)
          note(calibration_errors, cc_s !== window_base(follow_a[side]) + follow_b[side], "C_C trial code of search B in its window");
        pre_cc = cc_s;

        // Other side
        note(calibration_errors, {h_o, dmy_o} !== 5'b0, "other side still");
        note(calibration_errors, resets_o !== (test ? 5'b0 : RESET_CM_LO), "resets of the other side");
        if (!test) begin
          note(calibration_errors, lower_o !== 6'b100000, "trim pre level");
          note(calibration_errors, ft_o !== 5'd0, "fine trim pre level");
        end else begin
          note(calibration_errors, lower_o !== follow_trim[side], "trim code in a test cycle");
          note(calibration_errors, ft_o !== ((step == COARSE_NULL) ? FINE_START
                                             : search_b ? search_b_fine(follow_fine[side]) : follow_fine[side]),
               "fine code in a test cycle");
          if (search_a)
            note(calibration_errors, {lower_o, ft_o} !== (side ? {ctrl.trim_n, ctrl.fine_n} : {ctrl.trim_p, ctrl.fine_p}),
                 "trim and fine codes in search A");
          if (search_b)
            note(calibration_errors, {lower_o, ft_o} !== (side ? {ctrl.trim_n, 5'(search_b_fine(ctrl.fine_n))}
                                                                : {ctrl.trim_p, 5'(search_b_fine(ctrl.fine_p))}),
                 "trim and fine codes in search B, the fine code one above the null");
        end
        note(calibration_errors, cc_o !== (side ? stored_p_seen : 5'd16), "C_C code of the other side");
      end
    end else begin
      k = (n - FIRST_FRAME) % 14;
      if (n == FIRST_FRAME) begin
        stored_n_seen = cc_n;
        note(calibration_errors, cc_n !== followed_stored(N), "stored code of side N against its decisions");
      end
      if (done_edge < 0 && cal_done === 1'b1)
        done_edge = n;
      note(frame_errors, cal_done !== 1'b1, "CAL_DONE low in a frame");
      note(frame_errors, drdy !== (k == 0 && n > FIRST_FRAME), "DRDY");
      note(frame_errors, {drv_on, cmp_en} !== {2{k >= 4}}, "driver and comparator enables");
      note(frame_errors, cmp_cal !== 1'b0, "comparator mode");
      note(frame_errors, {rst_top, resets_p, resets_n} !== (k <= 2 ? {1'b1, RESET_CM_HI, RESET_CM_LO} : 11'b0), "resets");
      note(frame_errors, {cs_p, cs_n, dmy_p, dmy_n} !== 6'b101010, "C_S and dummy levels");
      note(frame_errors, {cc_p, cc_n} !== {stored_p_seen, stored_n_seen}, "C_C codes");
      note(frame_errors, {ft_p, ft_n} !== {5'd0, k >= 4 ? 5'(CENTRE_FINE_N) : 5'd0}, "fine trims");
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
    int n, k;
    #0.5;
    if (!monitor_on)
      disable falling_monitor;
    n = edge_number();
    note(unknown_errors, $isunknown(all_outputs), "unknown output");
    note(reset_conflicts, conflict(resets_p) || conflict(resets_n), "two resets on one node");
    if (n >= CAL_START && n < FIRST_FRAME) begin
      note(cut_errors, {rst_top, resets_p != 0, resets_n != 0} !== 3'b000, "resets after the falling edge");
      note(sample_errors, sample !== 1'b0, "SAMPLE in calibration");
    end else if (n >= FIRST_FRAME) begin
      k = (n - FIRST_FRAME) % 14;
      note(sample_errors, sample !== (k <= 2), "SAMPLE");
    end
  end

  // Check that C_C moves only while MID of its side is reset
  always @(cc_p) begin : cc_p_monitor
    #0.1;
    if (monitor_on)
      note(cc_errors, {mid_cm_p, mid_lo_p, mid_hi_p} == 3'b000, "C_C of side P moved on a floating MID");
  end

  always @(cc_n) begin : cc_n_monitor
    #0.1;
    if (monitor_on)
      note(cc_errors, {mid_cm_n, mid_lo_n, mid_hi_n} == 3'b000, "C_C of side N moved on a floating MID");
  end

  task automatic report_monitors;
    check(unknown_errors == 0, "no_unknown_output", $sformatf("%0d edges with an unknown output", unknown_errors));
    check(reset_conflicts == 0, "no_two_resets_on_one_node", $sformatf("%0d edges", reset_conflicts));
    check(idle_errors == 0, "idle_lines_until_calibration", $sformatf("%0d wrong lines", idle_errors));
    check(calibration_errors == 0, "calibration_trial_patterns", $sformatf("%0d wrong lines", calibration_errors));
    check(cut_errors == 0, "resets_cut_at_falling_edge", $sformatf("%0d wrong lines", cut_errors));
    check(frame_errors == 0, "frame_lines", $sformatf("%0d wrong lines", frame_errors));
    check(decision_errors == 0, "decisions_at_edges_of_cycles_5_to_13_and_0", $sformatf("%0d wrong lines", decision_errors));
    check(sample_errors == 0, "sample_edges", $sformatf("%0d wrong lines", sample_errors));
    check(cc_errors == 0, "c_c_moves_only_under_mid_reset", $sformatf("%0d moves", cc_errors));
    check(model.shorted_resets == 0, "model_sees_no_shorted_reset", $sformatf("%0d in the model", model.shorted_resets));
  endtask

  // Settings of the present case
  real case_bridge_p, case_bridge_n;
  bit case_balance_given;
  real case_offset;
  real case_residual_steps;
  int case_residual_side;
  bit case_noisy, case_ktc;
  real case_noise_v;
  real case_noise_steps;
  real case_temp_c;
  int case_seed;
  real case_phase;
  bit case_expect_error;
  bit case_exact_null_p;

  task automatic new_case(input string name, input real offset);
    case_name = name;
    case_bridge_p = 0.0;
    case_bridge_n = 0.0;
    case_balance_given = 1'b0;
    case_offset = offset;
    case_residual_steps = 0.0;
    case_residual_side = P;
    case_noisy = 1'b0;
    case_ktc = 1'b0;
    case_noise_v = NOISE_V;
    case_noise_steps = 0.0;
    case_temp_c = 27.0;
    case_seed = 1;
    case_phase = 0.5;
    case_expect_error = 1'b0;
    case_exact_null_p = 1'b0;
  endtask

  // Threshold that side P's nulls cancel to 1 uV: the nearest null of the codes that the
  // offset-free nulls find (trim 31 with the fine trim making up the rest of one trim step),
  // with side N at C_C 16 as it stands in side P's nulls
  function automatic real exact_null_threshold_p();
    int fine;
    real null_v;
    fine = $rtoi(trim_step[N][16] / fine_step[N][16] + 0.5);
    null_v = -trim_step[N][16] + fine * fine_step[N][16];
    return -null_v - 1e-6;
  endfunction

  // Hold RST_N low, set the model up for a case, and release at a phase of the period
  task automatic restart;
    $display("logic_bench: case %s", case_name);
    rst_n = 1'b0;
    monitor_on = 1'b0;
    repeat (3) @(posedge clk);

    // Plant the bridges, then measure the DAC while every node is held by its reset
    for (int side = 0; side < 2; side++)
      model.c_bu[side] = design_c_bu[side];
    model.prepare();
    if (case_balance_given) begin
      plant(P, case_bridge_p, 0.0);
      plant(N, case_bridge_n, 0.0);
    end else begin
      if (case_bridge_p != 0.0)
        plant(P, 16.0, case_bridge_p);
      if (case_bridge_n != 0.0)
        plant(N, 16.0, case_bridge_n);
    end
    measure_dac();

    // Comparator
    if (case_exact_null_p)
      case_offset = exact_null_threshold_p();
    base_offset = case_offset;
    planted_offset = 0.0;
    if (case_residual_steps != 0.0)
      planted_offset = (case_residual_side == P) ? search_step_at(P, balance[P] + case_residual_steps)
                                              : -search_step_at(N, balance[N] - case_residual_steps);
    // Noise given in C_C steps: the comparator takes what the model's own kT/C at the case's
    // temperature leaves of it, at the search step near the balance
    if (case_noise_steps > 0.0) begin
      real step, ktc;
      step = (magnitude(search_step_at(P, balance[P]) - search_step_at(P, balance[P] + 1.0))
              + magnitude(search_step_at(N, balance[N]) - search_step_at(N, balance[N] + 1.0))) / 2.0;
      ktc = case_ktc ? KTC_FF_HOT_V * $sqrt((case_temp_c + 273.15) / (85.0 + 273.15)) : 0.0;
      case_noise_v = $sqrt(case_noise_steps * case_noise_steps * step * step - ktc * ktc);
    end
    model.temp_c = case_temp_c;
    model.offset_v = case_offset;
    model.noise_v = case_noisy ? case_noise_v : 0.0;
    model.noise_cal_v = case_noisy ? case_noise_v : 0.0;
    model.comparator_noise_on = case_noisy;
    model.ktc_noise_on = case_ktc;
    model.comparator_seed = case_seed;
    model.ktc_seed = case_seed + 1000;
    model.shorted_resets = 0;
    $display("  balance P %.3f, N %.3f (weight error at 16: %.3f and %.3f LSB), offset %.3f mV, residual %.3f mV in the searches%s%s",
             balance[P], balance[N], weight_error[P][16], weight_error[N][16], case_offset * 1e3,
             planted_offset * 1e3, choose(case_noisy, $sformatf(", comparator noise %.1f uV", case_noise_v * 1e6), ""),
             choose(case_ktc, ", kT/C noise", ""));
    $display("  steps at C_C 16: trim %.4f and %.4f mV, fine %.4f and %.4f mV, search from 16 to 17 %.4f and %.4f mV",
             trim_step[P][16] * 1e3, trim_step[N][16] * 1e3, fine_step[P][16] * 1e3, fine_step[N][16] * 1e3,
             (search_step[P][16] - search_step[P][17]) * 1e3, (search_step[N][16] - search_step[N][17]) * 1e3);

    #(case_phase * PERIOD);
    clear_monitors();
    release_edge = edge_count;
    rst_n = 1'b1;
    monitor_on = 1'b1;
  endtask

  task automatic wait_for_calibration(output bit finished);
    finished = 1'b0;
    for (int i = 0; i < CALIBRATION_EDGES && !finished; i++) begin
      @(posedge clk);
      #1;
      finished = (cal_done === 1'b1);
    end
  endtask

  // Results of one side against the noiseless balance, nulls and searches
  task automatic check_side(input int side, input int trim, input int fine, input int flip_a, input int flip_b,
                            input int stored, input int cc_other);
    string name;
    real step_other, fine_other, threshold, search_threshold, sign, null_code, fine_null, other, other_b, mean;
    real lift;
    int below;
    real noise_codes, fine_noise_codes;
    int expect_trim, expect_fine, expect_a, expect_b;
    int flip_steps;
    bit nulled;
    name = side_word(side);

    // Flips and stored code with noise given in C_C steps: within three sigma of a decision,
    // rounded up, since the last decisions of a search each turn on it
    flip_steps = (case_noise_steps > 0.0) ? $rtoi($ceil(3.0 * case_noise_steps)) : NOISY_FLIP_STEPS;
    step_other = trim_step[1 - side][cc_other];
    fine_other = fine_step[1 - side][cc_other];
    threshold = case_offset;
    search_threshold = case_offset + planted_offset;
    sign = (side == P) ? -1.0 : 1.0;

    // Coarse trim against the code that nulls the offset with the fine trim at its start code
    null_code = 32.0 + (sign * threshold - FINE_START * fine_other) / step_other;
    expect_trim = noiseless_null(side, 6, -32.0 * step_other + FINE_START * fine_other, step_other, threshold);
    noise_codes = case_noisy ? 3.0 * case_noise_v / step_other : 0.0;
    if (null_code < 0.0 || null_code > 63.0)
      check(trim == ((null_code < 0.0) ? 0 : 63), {"trim_", name, "_pinned"},
            $sformatf("trim %0d for a null at %.2f", trim, null_code));
    else
      check(magnitude(trim - null_code) < 1.0 + noise_codes, {"trim_", name, "_nulls_offset"},
            $sformatf("trim %0d for a null at %.2f", trim, null_code));
    if (case_noisy)
      check(magnitude(trim - expect_trim) <= NOISY_TRIM_CODES, {"trim_", name, "_near_noiseless_search"},
            $sformatf("trim %0d, noiseless %0d", trim, expect_trim));
    else
      check(trim == expect_trim, {"trim_", name, "_matches_noiseless_search"},
            $sformatf("trim %0d, noiseless %0d", trim, expect_trim));

    // Fine trim against the code that nulls what the coarse trim that was found leaves
    fine_null = (sign * threshold - (trim - 32) * step_other) / fine_other;
    expect_fine = noiseless_null(side, 5, (trim - 32) * step_other, fine_other, threshold);
    fine_noise_codes = case_noisy ? 3.0 * case_noise_v / fine_other : 0.0;
    if (fine_null < 0.0 || fine_null > 31.0)
      check(fine == ((fine_null < 0.0) ? 0 : 31), {"fine_", name, "_pinned"},
            $sformatf("fine %0d for a null at %.2f", fine, fine_null));
    else
      check(magnitude(fine - fine_null) < 1.0 + fine_noise_codes, {"fine_", name, "_nulls_offset"},
            $sformatf("fine %0d for a null at %.2f", fine, fine_null));
    // Noise turns the decisions of the fine null within about 3 sigma of its threshold,
    // which is several fine codes: the bound is that many codes, rounded up
    if (case_noisy)
      check(magnitude(fine - expect_fine) <= $ceil(fine_noise_codes), {"fine_", name, "_near_noiseless_null"},
            $sformatf("fine %0d, noiseless %0d", fine, expect_fine));
    else
      check(fine == expect_fine, {"fine_", name, "_matches_noiseless_null"},
            $sformatf("fine %0d, noiseless %0d", fine, expect_fine));

    // Flips against the noiseless searches from the codes that were found, search B over
    // the window of the flip of search A with the other side's fine code one above its null
    other = (trim - 32) * step_other + fine * fine_other;
    other_b = (trim - 32) * step_other + search_b_fine(fine) * fine_other;
    expect_a = noiseless_flip(side, 1'b0, 0, 5, other, search_threshold);
    expect_b = noiseless_flip(side, 1'b1, window_base(flip_a), 4, other_b, search_threshold);
    if (case_noisy)
      check(magnitude(flip_a - expect_a) <= flip_steps && magnitude(flip_b - expect_b) <= flip_steps,
            {"flips_", name, "_near_noiseless_search"},
            $sformatf("flips %0d and %0d, noiseless %0d and %0d", flip_a, flip_b, expect_a, expect_b));
    else
      check(flip_a == expect_a && flip_b == expect_b, {"flips_", name, "_match_noiseless_search"},
            $sformatf("flips %0d and %0d, noiseless %0d and %0d", flip_a, flip_b, expect_a, expect_b));

    // Stored code
    check(stored == ((flip_a + flip_b + 1) >> 1), {"stored_", name, "_is_rounded_mean"},
          $sformatf("stored %0d from flips %0d and %0d", stored, flip_a, flip_b));

    // Each search returns the last code before its flip and the residual moves the two
    // flips apart by the same amount. Search B's extra fine code lifts its flip by one fine
    // step in C_C steps, so without noise the mean of the flips lies in the step that ends
    // half a fine step above the balance, and the rounded mean within one step of it. This needs the nulls
    // to have cancelled the offset: an offset beyond the trims' range is left in the
    // searches, where it moves both flips the same way (the flips are then held to the
    // noiseless searches above, and CAL_ERR to the end codes below).
    nulled = null_code >= 0.0 && null_code <= 63.0 && fine_null >= 0.0 && fine_null <= 31.0;
    if (in_range[side] && nulled) begin
      mean = (flip_a + flip_b) / 2.0;
      below = (balance[side] < 0.0) ? 0 : (balance[side] > 30.0) ? 30 : $rtoi(balance[side]);
      lift = 0.5 * fine_other / magnitude(search_step[side][below] - search_step[side][below + 1]);
      if (case_noisy) begin
        check(mean > balance[side] + lift - 1.0 - flip_steps && mean <= balance[side] + lift + flip_steps,
              {"flips_", name, "_around_balance"},
              $sformatf("mean of the flips %.1f, balance %.3f", mean, balance[side]));
        check(magnitude(stored - balance[side]) <= flip_steps, {"stored_", name, "_near_balance"},
              $sformatf("stored %0d, balance %.3f", stored, balance[side]));
      end else begin
        check(mean > balance[side] + lift - 1.0 && mean <= balance[side] + lift + 0.02, {"flips_", name, "_around_balance"},
              $sformatf("mean of the flips %.1f, balance %.3f", mean, balance[side]));
        check(magnitude(stored - balance[side]) < 1.0, {"stored_", name, "_within_one_step_of_balance"},
              $sformatf("stored %0d, balance %.3f", stored, balance[side]));
      end
    end else if (!in_range[side])
      check(balance[side] < 0.0 ? (flip_a == 0 || flip_b == 0) : (flip_a == 31 || flip_b == 31),
            {"flips_", name, "_pinned"},
            $sformatf("flips %0d and %0d for a balance at %.2f", flip_a, flip_b, balance[side]));
  endtask

  // Results of the last calibration, for the summary of a case over many seeds
  bit last_cal_err;
  real last_stored_error;

  // Calibrate once and check every result
  task automatic calibrate;
    bit finished, error;
    int trim_p, fine_p, flip_a_p, flip_b_p, stored_p;
    int trim_n, fine_n, flip_a_n, flip_b_n, stored_n;
    restart();
    wait_for_calibration(finished);
    check(finished, "cal_done_rises", "no CAL_DONE within the edge limit");

    {trim_p, fine_p, flip_a_p, flip_b_p, stored_p} = {32'(ctrl.trim_p), 32'(ctrl.fine_p), 32'(ctrl.flip_a_p),
                                                      32'(ctrl.flip_b_p), 32'(cc_p)};
    {trim_n, fine_n, flip_a_n, flip_b_n, stored_n} = {32'(ctrl.trim_n), 32'(ctrl.fine_n), 32'(ctrl.flip_a_n),
                                                      32'(ctrl.flip_b_n), 32'(cc_n)};
    $display("  side P: trim %0d, fine %0d, flips %0d and %0d, stored %0d", trim_p, fine_p, flip_a_p, flip_b_p, stored_p);
    $display("  side N: trim %0d, fine %0d, flips %0d and %0d, stored %0d, CAL_ERR %b",
             trim_n, fine_n, flip_a_n, flip_b_n, stored_n, cal_err);

    // Schedule
    check(side_p_start == CAL_START, "side_p_from_edge_3", $sformatf("from edge %0d", side_p_start));
    check(side_n_start == SIDE_N_START, "side_n_from_edge_43", $sformatf("from edge %0d", side_n_start));
    check(done_edge == FIRST_FRAME, "cal_done_at_edge_83", $sformatf("at edge %0d", done_edge));
    check(side_n_start - side_p_start <= SIDE_LIMIT && done_edge - side_n_start <= SIDE_LIMIT
          && side_p_start > 0 && side_n_start > 0 && done_edge > 0,
          "at_most_40_cycles_a_side", $sformatf("%0d and %0d cycles", side_n_start - side_p_start, done_edge - side_n_start));

    // Each side, with the other side's C_C code as it stood in the nulls
    check_side(P, trim_p, fine_p, flip_a_p, flip_b_p, stored_p, 16);
    check_side(N, trim_n, fine_n, flip_a_n, flip_b_n, stored_n, stored_p);
    last_cal_err = cal_err;
    last_stored_error = magnitude(stored_p - balance[P]);
    if (magnitude(stored_n - balance[N]) > last_stored_error)
      last_stored_error = magnitude(stored_n - balance[N]);

    // CAL_ERR from the end codes and the spread of the flips
    error = trim_p == 0 || trim_p == 63 || trim_n == 0 || trim_n == 63
         || fine_p == 0 || fine_p == 31 || fine_n == 0 || fine_n == 31
         || flips_fail(flip_a_p, flip_b_p) || flips_fail(flip_a_n, flip_b_n);
    check(cal_err === error, "cal_err_follows_end_codes", $sformatf("CAL_ERR %b, end codes %b", cal_err, error));
    if (case_expect_error)
      check(cal_err === 1'b1, "cal_err_raised", "CAL_ERR low");
    else
      check(cal_err === 1'b0, "calibrates_without_cal_err", "CAL_ERR high");
  endtask

  // Inputs of a conversion list, in volts or as the middle of a code
  real input_volts [$];
  int input_middle [$];

  task automatic add_volts(input real value);
    input_volts.push_back(value);
    input_middle.push_back(-1);
  endtask

  task automatic add_middle(input int code);
    input_volts.push_back(0.0);
    input_middle.push_back(code);
  endtask

  // Add the codes on both sides of a 64-code boundary
  task automatic add_boundary(input int code);
    add_middle(code - 1);
    add_middle(code);
  endtask

  // Add the six inputs of the convert testbench
  task automatic add_convert_inputs;
    add_volts(-1.43);
    add_volts(-0.87);
    add_volts(-0.29);
    add_volts(0.23);
    add_volts(0.81);
    add_volts(1.37);
  endtask

  function automatic string input_label(input int i);
    if (input_middle[i] >= 0)
      return $sformatf("middle_of_%0d", input_middle[i]);
    return $sformatf("%s%0d_mv", sign_word(input_volts[i]),
                     $rtoi(magnitude(input_volts[i]) * 1000.0 + 0.5));
  endfunction

  // Ideal transfer of the model, floor(512 + 512 (vinp - vinn) / VREF). The lower bits
  // and dummies held while sampling leave the transitions one LSB high, at (code - 511)
  // VREF / 512, and side N's fine trim at its centring code in cycles 4 to 13 lifts TOP_N
  // by about that LSB, which moves them back to (code - 512) VREF / 512.
  localparam real TRANSFER_ORIGIN = 512.0;

  function automatic real transfer_position(input real difference);
    return TRANSFER_ORIGIN + 512.0 * difference / model.vref;
  endfunction

  // Convert a list of inputs after a calibration, each against the ideal transfer
  task automatic convert(output int codes []);
    real difference [];
    real shift, position, margin;
    int expected, tolerance, code;
    difference = new[input_volts.size()];
    codes = new[input_volts.size()];

    // Shift each input by the comparator offset referred to the input; inputs given
    // as the middle of a code are placed there after the shift
    shift = input_offset(case_offset);
    foreach (difference[i])
      difference[i] = (input_middle[i] >= 0)
                    ? (input_middle[i] + 0.5 - TRANSFER_ORIGIN) * model.vref / 512.0 - shift
                    : input_volts[i];
    $display("  converting %0d inputs, offset %.3f LSB at the input, centring code %.3f LSB", difference.size(),
             512.0 * shift / model.vref, 512.0 * CENTRE_FINE_N * fine_step[N][cc_n] / (bit_9_step[P] + bit_9_step[N]));

    vinp = model.vcm + difference[0] / 2.0;
    vinn = model.vcm - difference[0] / 2.0;
    for (int i = 0; i < difference.size(); i++) begin
      @(posedge drdy);
      #1;
      code = dout;
      codes[i] = code;
      if (i + 1 < difference.size()) begin
        vinp = model.vcm + difference[i + 1] / 2.0;
        vinn = model.vcm - difference[i + 1] / 2.0;
      end

      // Expected code, exact unless noise acts or the input sits near a transition
      position = transfer_position(difference[i] + shift);
      expected = $floor(position);
      margin = position - expected;
      if (1.0 - margin < margin)
        margin = 1.0 - margin;
      if (expected < 0) begin
        expected = 0;
        margin = -position;
      end
      if (expected > 1023) begin
        expected = 1023;
        margin = position - 1024.0;
      end
      tolerance = (case_noisy || case_ktc || margin < CODE_MARGIN) ? 1 : 0;
      check(code >= expected - tolerance && code <= expected + tolerance, {"code_at_", input_label(i)},
            $sformatf("%.6f V gives %0d, expected %0d within %0d", difference[i], code, expected, tolerance));
    end
    input_volts.delete();
    input_middle.delete();
    repeat (2) @(posedge clk);
  endtask

  // Run two frames to cover their lines, then report the monitors
  task automatic finish_case;
    repeat (2) @(posedge drdy);
    repeat (2) @(posedge clk);
    report_monitors();
  endtask

  initial begin
    int codes [];
    real phases [5];
    int sizes [2];
    real offsets [2];

    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #2;
    for (int side = 0; side < 2; side++)
      design_c_bu[side] = model.c_bu[side];
    check(!$isunknown(all_outputs), "outputs_known_while_rst_n_low", "unknown output");

    // Reset synchronizer
    phases = '{0.02, 0.25, 0.5, 0.75, 0.98};
    foreach (phases[i]) begin
      new_case($sformatf("release_at_0_%02d_of_the_period", $rtoi(phases[i] * 100.0 + 0.5)), -1e-6);
      case_phase = phases[i];
      calibrate();
      finish_case();
    end

    // Asynchronous assertion during a conversion
    case_name = "reset_in_a_frame";
    $display("logic_bench: case %s", case_name);
    repeat (20) @(posedge clk);
    #(0.3 * PERIOD);
    monitor_on = 1'b0;
    rst_n = 1'b0;
    #0.001;
    check({rst_top, resets_p, resets_n, sample, drv_on, cmp_en, cmp_cal, cal_done, drdy} === {1'b1, RESET_CM_LO, RESET_CM_LO, 6'b010100}
          && {code_p, code_n, cs_p, cs_n, dmy_p, dmy_n, ft_p, ft_n} === 0 && {cc_p, cc_n} === {5'd16, 5'd16},
          "idle_lines_at_once", "lines not idle one step after RST_N falls");

    // Known rounding of the stored code (design review R4). The flips must come from
    // searches without a residual: side P's threshold sits 1 uV beyond a null of its trims
    // (exact_null_threshold_p), and +1 uV leaves side N's nulls (trim 31, fine 13) a
    // residual under 0.02 C_C step at these balances.
    new_case("balance_10_01_side_p", -1e-6);
    case_exact_null_p = 1'b1;
    case_balance_given = 1'b1;
    case_bridge_p = 10.01;
    case_bridge_n = 10.01;
    calibrate();
    check(ctrl.flip_a_p == 10 && ctrl.flip_b_p == 10 && cc_p == 10, "side_p_flips_10_and_10_stores_10",
          $sformatf("flips %0d and %0d, stored %0d", ctrl.flip_a_p, ctrl.flip_b_p, cc_p));
    check(cc_n == 10, "side_n_stores_10_with_trim_residual", $sformatf("stored %0d", cc_n));
    finish_case();

    new_case("balance_10_01_side_n", 1e-6);
    case_balance_given = 1'b1;
    case_bridge_p = 10.01;
    case_bridge_n = 10.01;
    calibrate();
    check(ctrl.flip_a_n == 10 && ctrl.flip_b_n == 10 && cc_n == 10, "side_n_flips_10_and_10_stores_10",
          $sformatf("flips %0d and %0d, stored %0d", ctrl.flip_a_n, ctrl.flip_b_n, cc_n));
    check(cc_p == 10, "side_p_stores_10_with_trim_residual", $sformatf("stored %0d", cc_p));
    finish_case();

    // Residual of 2.5 C_C steps planted in the searches around a balance of 15.55
    for (int side = 0; side < 2; side++)
      for (int sign = 1; sign >= -1; sign -= 2) begin
        new_case($sformatf("residual_%s2_5_steps_side_%s", sign_word(sign), side_word(side)),
                  side == P ? -1e-6 : 1e-6);
        case_exact_null_p = (side == P);
        case_balance_given = 1'b1;
        case_bridge_p = 15.55;
        case_bridge_n = 15.55;
        case_residual_steps = 2.5 * sign;
        case_residual_side = side;
        calibrate();
        if (side == P)
          check(ctrl.flip_a_p == (sign > 0 ? 18 : 13) && ctrl.flip_b_p == (sign > 0 ? 13 : 18) && cc_p == 16,
                choose(sign > 0, "side_p_flips_18_and_13_stores_16", "side_p_flips_13_and_18_stores_16"),
                $sformatf("flips %0d and %0d, stored %0d", ctrl.flip_a_p, ctrl.flip_b_p, cc_p));
        else
          check(ctrl.flip_a_n == (sign > 0 ? 13 : 18) && ctrl.flip_b_n == (sign > 0 ? 18 : 13) && cc_n == 16,
                choose(sign > 0, "side_n_flips_13_and_18_stores_16", "side_n_flips_18_and_13_stores_16"),
                $sformatf("flips %0d and %0d, stored %0d", ctrl.flip_a_n, ctrl.flip_b_n, cc_n));
        finish_case();
      end

    // Offsets of +/-20 mV with bridge errors of +/-1 and +/-2 LSB on each side (design review R5),
    // each converting the inputs on both sides of three 64-code boundaries
    sizes = '{1, 2};
    offsets = '{20e-3, -20e-3};
    foreach (sizes[z])
      foreach (offsets[o])
        for (int e = 0; e < 2; e++) begin
          new_case($sformatf("offset_%s20_mv_bridge_p_%s%0d_n_%s%0d_lsb", choose(offsets[o] < 0.0, "minus_", ""),
                              choose(e, "minus_", "plus_"), sizes[z], choose(e, "plus_", "minus_"), sizes[z]), offsets[o]);
          case_bridge_p = e ? -sizes[z] : sizes[z];
          case_bridge_n = -case_bridge_p;
          calibrate();
          add_boundary(448);
          add_boundary(512);
          add_boundary(576);
          convert(codes);
          finish_case();
        end

    // Bridges beyond the C_C range and offsets beyond the trim range
    for (int e = 0; e < 2; e++) begin
      new_case($sformatf("bridge_p_%s4_n_%s4_lsb", choose(e, "minus_", "plus_"), choose(e, "plus_", "minus_")), 5e-3);
      case_bridge_p = e ? -4.0 : 4.0;
      case_bridge_n = -case_bridge_p;
      case_expect_error = 1'b1;
      calibrate();
      finish_case();
    end
    offsets = '{60e-3, -60e-3};
    foreach (offsets[o]) begin
      new_case($sformatf("offset_%s60_mv", choose(offsets[o] < 0.0, "minus_", "")), offsets[o]);
      case_expect_error = 1'b1;
      calibrate();
      check(offsets[o] > 0.0 ? (ctrl.trim_p == 0 && ctrl.trim_n == 63) : (ctrl.trim_p == 63 && ctrl.trim_n == 0),
            "both_trims_pinned", $sformatf("trims %0d and %0d", ctrl.trim_p, ctrl.trim_n));
      finish_case();
    end

    // Ideal DAC, with the inputs of the convert testbench and +1.37 V (design review R3)
    new_case("ideal_dac", -1e-6);
    calibrate();
    check(cc_p == 16 && cc_n == 16, "stores_16_on_both_sides", $sformatf("stored %0d and %0d", cc_p, cc_n));
    add_convert_inputs();
    add_volts(0.0);
    add_volts(0.5);
    add_volts(1.599);
    add_volts(-1.599);
    add_boundary(64);
    add_boundary(448);
    add_boundary(512);
    add_boundary(576);
    add_boundary(960);
    convert(codes);
    check(codes[5] == 950, "plus_1370_mv_gives_950", $sformatf("code %0d", codes[5]));
    check(codes[0] == 54, "minus_1430_mv_gives_54", $sformatf("code %0d", codes[0]));
    check(codes[8] == 1023 && codes[9] == 0, "near_full_scale_gives_1023_and_0",
          $sformatf("codes %0d and %0d", codes[8], codes[9]));
    finish_case();

    // Bridge errors and an offset together
    new_case("balances_20_3_and_11_7_offset_5_mv", 5e-3);
    case_balance_given = 1'b1;
    case_bridge_p = 20.3;
    case_bridge_n = 11.7;
    calibrate();
    add_convert_inputs();
    add_boundary(448);
    add_boundary(576);
    convert(codes);
    finish_case();

    // Noisy comparator, fixed seeds
    new_case("noisy_ideal_dac", -1e-6);
    case_noisy = 1'b1;
    case_seed = 11;
    calibrate();
    add_volts(-1.43);
    add_volts(1.37);
    add_boundary(448);
    add_boundary(512);
    add_boundary(576);
    convert(codes);
    finish_case();

    for (int e = 0; e < 2; e++) begin
      new_case($sformatf("noisy_offset_%s20_mv_bridge_p_%s1_n_%s1_lsb", choose(e, "minus_", ""),
                          choose(e, "minus_", "plus_"), choose(e, "plus_", "minus_")), e ? -20e-3 : 20e-3);
      case_bridge_p = e ? -1.0 : 1.0;
      case_bridge_n = -case_bridge_p;
      case_noisy = 1'b1;
      case_seed = 21 + e;
      calibrate();
      add_boundary(448);
      add_boundary(576);
      convert(codes);
      finish_case();
    end

    new_case("noisy_offset_20_mv_bridge_p_minus_2_n_plus_2_lsb", 20e-3);
    case_bridge_p = -2.0;
    case_bridge_n = 2.0;
    case_noisy = 1'b1;
    case_seed = 31;
    calibrate();
    finish_case();

    new_case("noisy_ktc_balances_20_3_and_11_7_offset_minus_5_mv", -5e-3);
    case_balance_given = 1'b1;
    case_bridge_p = 20.3;
    case_bridge_n = 11.7;
    case_noisy = 1'b1;
    case_ktc = 1'b1;
    case_seed = 41;
    calibrate();
    add_volts(-1.43);
    add_volts(1.37);
    add_boundary(512);
    convert(codes);
    finish_case();

    // Calibration-mode noise over many seeds, the design bridges and a small offset
    begin
      int raised;
      real largest;
      int largest_seed;
      raised = 0;
      largest = 0.0;
      largest_seed = 0;
      for (int seed = 1; seed <= CAL_NOISE_SEEDS; seed++) begin
        new_case($sformatf("calibration_noise_seed_%0d", seed), 2e-3);
        case_noisy = 1'b1;
        case_ktc = 1'b1;
        case_temp_c = 85.0;
        case_noise_steps = CAL_NOISE_STEPS;
        case_seed = 100 + seed;
        calibrate();
        finish_case();
        raised += last_cal_err;
        if (last_stored_error > largest) begin
          largest = last_stored_error;
          largest_seed = seed;
        end
      end
      $display("logic_bench: calibration noise of %.2f C_C steps a decision, kT/C included: %0d of %0d seeds raised CAL_ERR, largest stored-code error %.2f steps (seed %0d)",
               CAL_NOISE_STEPS, raised, CAL_NOISE_SEEDS, largest, largest_seed);
    end

    $display("logic_bench: done after %0d clock edges", edge_count);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Stop a run that hangs, counting it as a failure
  initial begin
    repeat (RUN_EDGES) @(posedge clk);
    $display("  FAIL logic_bench/%s/edge_limit: %0d edges reached", case_name, RUN_EDGES);
    $display("checks = %0d", checks + 1);
    $display("failures = %0d", failures + 1);
    $finish(0);
  end

endmodule
