// Ginkgo SAR controller

`timescale 1ns/1ps

module ginkgo_ctrl (
  input  logic       clk, rst_n, comp,
  output logic [9:0] dout,
  output logic       drdy, cal_done, cal_err,
  output logic       sample, drv_on, rst_top, cmp_en, cmp_cal,
  output logic [3:0] h_p, h_n,
  output logic [1:0] cs_p, cs_n,
  output logic [2:0] m_p, m_n,
  output logic [2:0] l_p, l_n,
  output logic       dmy_p, dmy_n,
  output logic [4:0] cc_p, cc_n,
  output logic       mid_cm_p, mid_lo_p, mid_hi_p, low_lo_p, low_hi_p,
  output logic       mid_cm_n, mid_lo_n, mid_hi_n, low_lo_n, low_hi_n,
  output logic [4:0] ft_p, ft_n);

  localparam logic [1:0] IDLE = 2'd0, CALIBRATE = 2'd1, CONVERT = 2'd2;
  localparam logic [1:0] COARSE_NULL = 2'd0, FINE_NULL = 2'd1, SEARCH_A = 2'd2, SEARCH_B = 2'd3;
  localparam logic SIDE_P = 1'b0, SIDE_N = 1'b1;
  localparam logic [5:0] LAST_CAL_CYCLE = 6'd39;
  localparam logic [5:0] TRIM_MID = 6'b100000;
  localparam logic [4:0] CC_MID = 5'b10000;

  // Fine trim code of the coarse null's test cycles. The coarse null leaves up to one
  // LSB step (13 to 16 fine codes on the transistors) that the fine trim takes away in one
  // direction, so the fine null lands from 8 to about 23, inside its range with 8 codes spare.
  localparam logic [4:0] FINE_START = 5'd8;

  // Lower six bits held while sampling, 32 LSB on each side with side P's dummy at 1
  localparam logic [5:0] SAMPLE_P = 6'b011111, SAMPLE_N = 6'b100000;

  // Fine trim code of side N in the conversion cycles 4 to 13. The lower bits and dummies
  // leave the transfer one LSB low (2.8 mV at TOP differentially); 26 codes of about
  // 0.107 mV raise TOP_N by 2.8 mV, so the 511/512 transition falls at 0 V.
  localparam logic [4:0] CENTRE_FINE_N = 5'd26;

  // Keep the trial bit when comp equals this level (Controller, Direction of the search
  // cases). The coarse and fine trims both raise the other side's TOP, so the two nulls
  // share a level; search B runs against search A.
  function automatic logic keep_level(input logic [1:0] step, input logic side);
    case ({step, side})
      {COARSE_NULL, SIDE_P}: keep_level = 1'b1;
      {COARSE_NULL, SIDE_N}: keep_level = 1'b0;
      {FINE_NULL, SIDE_P}:   keep_level = 1'b1;
      {FINE_NULL, SIDE_N}:   keep_level = 1'b0;
      {SEARCH_A, SIDE_P}:    keep_level = 1'b1;
      {SEARCH_A, SIDE_N}:    keep_level = 1'b0;
      {SEARCH_B, SIDE_P}:    keep_level = 1'b0;
      {SEARCH_B, SIDE_N}:    keep_level = 1'b1;
      default:               keep_level = 1'b0;
    endcase
  endfunction

  // Step of a calibration cycle: 20 two-cycle trials, 6 coarse, 5 fine, 5 of search A
  // and 4 of search B
  function automatic logic [1:0] step_of(input logic [5:0] cal_cycle);
    if (cal_cycle < 6'd12)
      step_of = COARSE_NULL;
    else if (cal_cycle < 6'd22)
      step_of = FINE_NULL;
    else if (cal_cycle < 6'd32)
      step_of = SEARCH_A;
    else
      step_of = SEARCH_B;
  endfunction

  // Phase of a calibration cycle: even cycles apply the pre pattern, odd ones test
  function automatic logic is_pre(input logic [5:0] cal_cycle);
    is_pre = (cal_cycle & 6'd1) == 6'd0;
  endfunction

  function automatic logic is_test(input logic [5:0] cal_cycle);
    is_test = (cal_cycle & 6'd1) != 6'd0;
  endfunction

  // One-hot mask of the bit under trial in a calibration cycle
  function automatic logic [5:0] trial_mask(input logic [5:0] cal_cycle);
    logic [5:0] trial;
    trial = cal_cycle >> 1;
    case (step_of(cal_cycle))
      COARSE_NULL: trial_mask = 6'b100000 >> trial;
      FINE_NULL:   trial_mask = 6'b010000 >> (trial - 6'd6);
      SEARCH_A:    trial_mask = 6'b010000 >> (trial - 6'd11);
      default:     trial_mask = 6'b001000 >> (trial - 6'd16);
    endcase
  endfunction

  function automatic logic [4:0] short_mask(input logic [5:0] cal_cycle);
    short_mask = 5'(trial_mask(cal_cycle));
  endfunction

  function automatic logic [3:0] window_mask(input logic [5:0] cal_cycle);
    window_mask = 4'(trial_mask(cal_cycle));
  endfunction

  // Search B runs over 16 codes around the flip of search A: after the fine trim the two
  // flips lie within two codes of each other, and noise adds a few
  function automatic logic [4:0] window_base(input logic [4:0] flip_a);
    if (flip_a < 5'd8)
      window_base = 5'd0;
    else if (flip_a > 5'd24)
      window_base = 5'd16;
    else
      window_base = flip_a - 5'd8;
  endfunction

  function automatic logic [4:0] flip_b_of(input logic [4:0] flip_a, input logic [3:0] offset_b);
    flip_b_of = window_base(flip_a) + 5'(offset_b);
  endfunction

  // Fine code of the other side in search B: one code above the null. Each search returns
  // the last code before its flip, so with both flips on one code the rounded mean
  // truncated the balance, a loss of half a C_C step on average and up to a whole one.
  // One fine code (about half a C_C step) moves search B's flip up and leaves search A's,
  // so the two straddle the balance by half a fine code more and the mean rounds to
  // within about 0.8 step of it
  function automatic logic [4:0] search_b_fine(input logic [4:0] fine);
    search_b_fine = (fine == 5'd31) ? fine : fine + 5'd1;
  endfunction

  // The flips of a side fail only when both end at the same end of the C_C range, where
  // the balance lies outside it. A single flip at an end is a balance within about a code
  // of the end, which the stored code still holds, and the distance between the flips is
  // left to noise, so no rule may depend on it.
  function automatic logic flips_fail(input logic [4:0] flip_a, flip_b);
    flips_fail = (flip_a == 5'd0 && flip_b == 5'd0) || (flip_a == 5'd31 && flip_b == 5'd31);
  endfunction

  // Stored code, rounded mean of the two flip codes
  function automatic logic [4:0] stored_code(input logic [4:0] flip_a, flip_b);
    stored_code = 5'((7'(flip_a) + 7'(flip_b) + 7'd1) >> 1);
  endfunction

  // Reset synchronizer
  logic [1:0] reset_sync;
  logic run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign run = reset_sync[1];

  // Sequencer state
  logic [1:0] mode, mode_next;
  logic       side, side_next;
  logic [5:0] cal_cycle, cal_cycle_next;
  logic [3:0] cycle, cycle_next;
  logic [9:0] sar, sar_next;

  // Calibration results: coarse and fine trims, the flip of search A, the offset of
  // search B in its window, and the stored C_C codes
  logic [5:0] trim_p, trim_n, trim_p_next, trim_n_next;
  logic [4:0] fine_p, fine_n, fine_p_next, fine_n_next;
  logic [4:0] flip_a_p, flip_a_n, flip_a_p_next, flip_a_n_next;
  logic [3:0] offset_b_p, offset_b_n, offset_b_p_next, offset_b_n_next;
  logic [4:0] stored_p, stored_n, stored_p_next, stored_n_next;
  logic [4:0] flip_b_p, flip_b_n;
  logic       error_next;

  // Registered levels of the reset lines before the half-cycle cut
  logic rst_top_level, rst_top_level_next;
  logic [4:0] resets_p_level, resets_n_level, resets_p_next, resets_n_next;
  logic cut;

  // Next values of the other outputs
  logic [9:0] dout_next;
  logic       drdy_next, cal_done_next, cal_err_next, drv_on_next, cmp_en_next, cmp_cal_next;
  logic [3:0] h_p_next, h_n_next;
  logic [1:0] cs_p_next, cs_n_next;
  logic [2:0] m_p_next, m_n_next, l_p_next, l_n_next;
  logic       dmy_p_next, dmy_n_next;
  logic [4:0] ft_p_next, ft_n_next;

  // Scratch values of the sequencer
  logic [5:0] mask;
  logic [4:0] mask_short;
  logic [3:0] mask_window;
  logic [1:0] step;
  logic       keep;
  logic [9:0] sar_mask;

  // Flip codes of search B, for the reports of the testbenches
  assign flip_b_p = flip_b_of(flip_a_p, offset_b_p);
  assign flip_b_n = flip_b_of(flip_a_n, offset_b_n);

  // Advance the sequencer
  always_comb begin
    mode_next = mode;
    side_next = side;
    cal_cycle_next = cal_cycle;
    cycle_next = cycle;
    sar_next = sar;
    trim_p_next = trim_p;
    trim_n_next = trim_n;
    fine_p_next = fine_p;
    fine_n_next = fine_n;
    flip_a_p_next = flip_a_p;
    flip_a_n_next = flip_a_n;
    offset_b_p_next = offset_b_p;
    offset_b_n_next = offset_b_n;
    stored_p_next = stored_p;
    stored_n_next = stored_n;
    error_next = 1'b0;
    dout_next = dout;
    drdy_next = 1'b0;
    cal_done_next = cal_done;
    cal_err_next = cal_err;
    mask = 6'b0;
    mask_short = 5'b0;
    mask_window = 4'b0;
    step = COARSE_NULL;
    keep = 1'b0;
    sar_mask = 10'b0;

    case (mode)
      IDLE: begin
        mode_next = CALIBRATE;
        side_next = SIDE_P;
        cal_cycle_next = 6'd0;
      end

      CALIBRATE: begin
        // Take the decision of a test cycle
        if (is_test(cal_cycle)) begin
          step = step_of(cal_cycle);
          mask = trial_mask(cal_cycle);
          mask_short = short_mask(cal_cycle);
          mask_window = window_mask(cal_cycle);
          keep = ~(comp ^ keep_level(step, side));
          case ({step, side})
            {COARSE_NULL, SIDE_P}: trim_p_next = (trim_p & ~mask) | ({6{keep}} & mask);
            {COARSE_NULL, SIDE_N}: trim_n_next = (trim_n & ~mask) | ({6{keep}} & mask);
            {FINE_NULL, SIDE_P}: fine_p_next = (fine_p & ~mask_short) | ({5{keep}} & mask_short);
            {FINE_NULL, SIDE_N}: fine_n_next = (fine_n & ~mask_short) | ({5{keep}} & mask_short);
            {SEARCH_A, SIDE_P}: flip_a_p_next = (flip_a_p & ~mask_short) | ({5{keep}} & mask_short);
            {SEARCH_A, SIDE_N}: flip_a_n_next = (flip_a_n & ~mask_short) | ({5{keep}} & mask_short);
            {SEARCH_B, SIDE_P}: offset_b_p_next = (offset_b_p & ~mask_window) | ({4{keep}} & mask_window);
            {SEARCH_B, SIDE_N}: offset_b_n_next = (offset_b_n & ~mask_window) | ({4{keep}} & mask_window);
            default: ;
          endcase
        end

        // Advance, store the code of a finished side
        if (cal_cycle == LAST_CAL_CYCLE) begin
          cal_cycle_next = 6'd0;
          if (side == SIDE_P) begin
            stored_p_next = stored_code(flip_a_p_next, flip_b_of(flip_a_p_next, offset_b_p_next));
            side_next = SIDE_N;
          end else begin
            stored_n_next = stored_code(flip_a_n_next, flip_b_of(flip_a_n_next, offset_b_n_next));
            mode_next = CONVERT;
            cycle_next = 4'd0;
            cal_done_next = 1'b1;
            error_next = (trim_p_next == 6'd0) || (trim_p_next == 6'd63)
                      || (trim_n_next == 6'd0) || (trim_n_next == 6'd63)
                      || (fine_p_next == 5'd0) || (fine_p_next == 5'd31)
                      || (fine_n_next == 5'd0) || (fine_n_next == 5'd31)
                      || flips_fail(flip_a_p_next, flip_b_of(flip_a_p_next, offset_b_p_next))
                      || flips_fail(flip_a_n_next, flip_b_of(flip_a_n_next, offset_b_n_next));
            cal_err_next = error_next;
          end
        end else begin
          cal_cycle_next = cal_cycle + 6'd1;
        end

      end

      CONVERT: begin
        cycle_next = (cycle == 4'd13) ? 4'd0 : cycle + 4'd1;

        // Start the search with 1000000000
        if (cycle == 4'd3)
          sar_next = 10'b10_0000_0000;

        // Take bits 9..0 at the edges of cycles 5..13 and 0, never at cycle 4
        if (cycle >= 4'd4) begin
          sar_mask = 10'b10_0000_0000 >> (cycle - 4'd4);
          sar_next = (sar & ~sar_mask) | ({10{~comp}} & sar_mask) | (sar_mask >> 1);
        end

        // Publish the code
        if (cycle == 4'd13) begin
          dout_next = sar_next;
          drdy_next = 1'b1;
        end
      end

      default: mode_next = IDLE;
    endcase

    // Set the trial bit of the next pre cycle, the first one included
    if (mode_next == CALIBRATE && is_pre(cal_cycle_next)) begin
      mask = trial_mask(cal_cycle_next);
      mask_short = short_mask(cal_cycle_next);
      mask_window = window_mask(cal_cycle_next);
      case ({step_of(cal_cycle_next), side_next})
        {COARSE_NULL, SIDE_P}: trim_p_next = trim_p_next | mask;
        {COARSE_NULL, SIDE_N}: trim_n_next = trim_n_next | mask;
        {FINE_NULL, SIDE_P}: fine_p_next = fine_p_next | mask_short;
        {FINE_NULL, SIDE_N}: fine_n_next = fine_n_next | mask_short;
        {SEARCH_A, SIDE_P}: flip_a_p_next = flip_a_p_next | mask_short;
        {SEARCH_A, SIDE_N}: flip_a_n_next = flip_a_n_next | mask_short;
        {SEARCH_B, SIDE_P}: offset_b_p_next = offset_b_p_next | mask_window;
        {SEARCH_B, SIDE_N}: offset_b_n_next = offset_b_n_next | mask_window;
        default: ;
      endcase
    end
  end

  // Output lines of the cycle being entered
  logic [1:0] line_step;
  logic       test_cycle;
  logic [3:0] h_s, h_o;
  logic [2:0] m_s, l_s;
  logic       dmy_s;
  logic [5:0] lower_o;
  logic [4:0] cc_s, fine_o, resets_s, resets_o;
  logic       in_frame_dac, in_frame_sampling;

  // Reset line order: mid_cm, mid_lo, mid_hi, low_lo, low_hi
  localparam logic [4:0] RESET_CM_LO = 5'b10010, RESET_CM_HI = 5'b10001;
  localparam logic [4:0] RESET_LO_LO = 5'b01010, RESET_HI_HI = 5'b00101;

  // Derive the lines of the next cycle
  always_comb begin
    line_step = step_of(cal_cycle_next);
    test_cycle = is_test(cal_cycle_next);
    in_frame_dac = (cycle_next >= 4'd4);
    in_frame_sampling = (cycle_next <= 4'd2);

    h_s = 4'b0000;
    m_s = 3'b000;
    l_s = 3'b000;
    dmy_s = 1'b0;
    h_o = 4'b0000;
    lower_o = TRIM_MID;
    fine_o = 5'b00000;
    cc_s = CC_MID;
    resets_s = 5'b0;
    resets_o = 5'b0;

    rst_top_level_next = 1'b1;
    resets_p_next = RESET_CM_LO;
    resets_n_next = RESET_CM_LO;
    drv_on_next = 1'b1;
    cmp_en_next = 1'b0;
    // Calibration mode of the comparator until the first frame. It falls at the edge where
    // CAL_DONE rises, when the comparator is in reset and cmp_en stays low for four cycles.
    cmp_cal_next = (mode_next != CONVERT);
    h_p_next = 4'b0000;
    h_n_next = 4'b0000;
    cs_p_next = 2'b00;
    cs_n_next = 2'b00;
    m_p_next = 3'b000;
    m_n_next = 3'b000;
    l_p_next = 3'b000;
    l_n_next = 3'b000;
    dmy_p_next = 1'b0;
    dmy_n_next = 1'b0;
    ft_p_next = 5'b00000;
    ft_n_next = 5'b00000;

    case (mode_next)
      CALIBRATE: begin
        // Side under test
        case (line_step)
          SEARCH_A: begin
            cc_s = (side_next == SIDE_P) ? flip_a_p_next : flip_a_n_next;
            if (test_cycle) begin
              m_s = 3'b111;
              l_s = 3'b111;
              dmy_s = 1'b1;
            end else
              h_s = 4'b0001;
            resets_s = RESET_LO_LO;
          end
          SEARCH_B: begin
            cc_s = (side_next == SIDE_P) ? flip_b_of(flip_a_p_next, offset_b_p_next)
                                         : flip_b_of(flip_a_n_next, offset_b_n_next);
            if (test_cycle)
              h_s = 4'b0001;
            else begin
              m_s = 3'b111;
              l_s = 3'b111;
              dmy_s = 1'b1;
            end
            resets_s = RESET_HI_HI;
          end
          default: resets_s = RESET_CM_LO;
        endcase

        // Other side steps from mid-scale to the coarse trim code, and its fine trim from 0
        if (test_cycle) begin
          lower_o = (side_next == SIDE_P) ? trim_p_next : trim_n_next;
          case (line_step)
            COARSE_NULL: fine_o = FINE_START;
            SEARCH_B:    fine_o = search_b_fine((side_next == SIDE_P) ? fine_p_next : fine_n_next);
            default:     fine_o = (side_next == SIDE_P) ? fine_p_next : fine_n_next;
          endcase
        end
        resets_o = RESET_CM_LO;

        rst_top_level_next = !test_cycle;
        cmp_en_next = test_cycle;
        cs_p_next = 2'b10;
        cs_n_next = 2'b10;
        if (side_next == SIDE_P) begin
          {h_p_next, m_p_next, l_p_next, dmy_p_next} = {h_s, m_s, l_s, dmy_s};
          {h_n_next, m_n_next, l_n_next, dmy_n_next} = {h_o, lower_o, 1'b0};
          ft_n_next = fine_o;
          resets_p_next = test_cycle ? 5'b0 : resets_s;
          resets_n_next = test_cycle ? 5'b0 : resets_o;
        end else begin
          {h_n_next, m_n_next, l_n_next, dmy_n_next} = {h_s, m_s, l_s, dmy_s};
          {h_p_next, m_p_next, l_p_next, dmy_p_next} = {h_o, lower_o, 1'b0};
          ft_p_next = fine_o;
          resets_n_next = test_cycle ? 5'b0 : resets_s;
          resets_p_next = test_cycle ? 5'b0 : resets_o;
        end
      end

      CONVERT: begin
        rst_top_level_next = in_frame_sampling;
        resets_p_next = in_frame_sampling ? RESET_CM_HI : 5'b0;
        resets_n_next = in_frame_sampling ? RESET_CM_LO : 5'b0;
        drv_on_next = in_frame_dac;
        cmp_en_next = in_frame_dac;
        cs_p_next = 2'b10;
        cs_n_next = 2'b10;
        dmy_p_next = 1'b1;
        dmy_n_next = 1'b0;
        ft_n_next = in_frame_dac ? CENTRE_FINE_N : 5'b00000;
        if (in_frame_dac) begin
          {h_p_next, m_p_next, l_p_next} = sar_next;
          {h_n_next, m_n_next, l_n_next} = ~sar_next;
        end else begin
          // Hold H while its drivers are off, apply the sampling pattern
          h_p_next = h_p;
          h_n_next = h_n;
          {m_p_next, l_p_next} = SAMPLE_P;
          {m_n_next, l_n_next} = SAMPLE_N;
        end
      end

      default: ;
    endcase
  end

  // Register the next state and lines
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      mode <= IDLE;
      side <= SIDE_P;
      cal_cycle <= 6'd0;
      cycle <= 4'd0;
      sar <= 10'b0;
      trim_p <= 6'b0;
      trim_n <= 6'b0;
      fine_p <= 5'b0;
      fine_n <= 5'b0;
      flip_a_p <= 5'b0;
      flip_a_n <= 5'b0;
      offset_b_p <= 4'b0;
      offset_b_n <= 4'b0;
      stored_p <= CC_MID;
      stored_n <= CC_MID;
      dout <= 10'b0;
      drdy <= 1'b0;
      cal_done <= 1'b0;
      cal_err <= 1'b0;
      drv_on <= 1'b1;
      cmp_en <= 1'b0;
      cmp_cal <= 1'b1;
      rst_top_level <= 1'b1;
      resets_p_level <= RESET_CM_LO;
      resets_n_level <= RESET_CM_LO;
      h_p <= 4'b0;
      h_n <= 4'b0;
      cs_p <= 2'b0;
      cs_n <= 2'b0;
      m_p <= 3'b0;
      m_n <= 3'b0;
      l_p <= 3'b0;
      l_n <= 3'b0;
      dmy_p <= 1'b0;
      dmy_n <= 1'b0;
      cc_p <= CC_MID;
      cc_n <= CC_MID;
      ft_p <= 5'b0;
      ft_n <= 5'b0;
    end else begin
      mode <= mode_next;
      side <= side_next;
      cal_cycle <= cal_cycle_next;
      cycle <= cycle_next;
      sar <= sar_next;
      trim_p <= trim_p_next;
      trim_n <= trim_n_next;
      fine_p <= fine_p_next;
      fine_n <= fine_n_next;
      flip_a_p <= flip_a_p_next;
      flip_a_n <= flip_a_n_next;
      offset_b_p <= offset_b_p_next;
      offset_b_n <= offset_b_n_next;
      stored_p <= stored_p_next;
      stored_n <= stored_n_next;
      dout <= dout_next;
      drdy <= drdy_next;
      cal_done <= cal_done_next;
      cal_err <= cal_err_next;
      drv_on <= drv_on_next;
      cmp_en <= cmp_en_next;
      cmp_cal <= cmp_cal_next;
      rst_top_level <= rst_top_level_next;
      resets_p_level <= resets_p_next;
      resets_n_level <= resets_n_next;
      h_p <= h_p_next;
      h_n <= h_n_next;
      cs_p <= cs_p_next;
      cs_n <= cs_n_next;
      m_p <= m_p_next;
      m_n <= m_n_next;
      l_p <= l_p_next;
      l_n <= l_n_next;
      dmy_p <= dmy_p_next;
      dmy_n <= dmy_n_next;
      cc_p <= (mode_next == CALIBRATE && side_next == SIDE_P) ? cc_s : stored_p_next;
      cc_n <= (mode_next == CALIBRATE && side_next == SIDE_N) ? cc_s : stored_n_next;
      ft_p <= ft_p_next;
      ft_n <= ft_n_next;
    end

  // Negedge flops, a timing exception: both sample state that the posedge
  // registers settled half a cycle earlier. The cut ends the resets of a
  // calibration pre cycle at its falling edge.
  always_ff @(negedge clk or negedge run)
    if (!run) begin
      cut <= 1'b0;
      sample <= 1'b0;
    end else begin
      cut <= (mode == CALIBRATE) && is_pre(cal_cycle);
      sample <= (mode == CONVERT) && (cycle <= 4'd2);
    end

  // Reset lines, glitch-free since the level and the cut never switch on the same edge
  assign rst_top = rst_top_level & ~cut;
  assign {mid_cm_p, mid_lo_p, mid_hi_p, low_lo_p, low_hi_p} = resets_p_level & ~{5{cut}};
  assign {mid_cm_n, mid_lo_n, mid_hi_n, low_lo_n, low_hi_n} = resets_n_level & ~{5{cut}};

endmodule
