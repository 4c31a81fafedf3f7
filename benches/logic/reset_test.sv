// Controller reset test

`timescale 1ns/1ps

module reset_test;

  // The 14 MHz period rounded to the 1 ps step, so that every phase and both
  // edges fall on whole steps and a release can land exactly on an edge
  localparam realtime PERIOD = 71.428;
  localparam realtime HALF = 35.714;
  localparam realtime QUARTER = 17.857;
  localparam realtime STEP = 0.001;

  // Schedule in rising edges after RST_N rises (Controller, Start-up)
  localparam int SYNCHRONIZER_EDGE = 2;
  localparam int SIDE_P_AFTER_SYNCHRONIZER = 1;
  localparam int SIDE_N_AFTER_SYNCHRONIZER = 41;
  localparam int DONE_AFTER_SYNCHRONIZER = 81;
  localparam int SIDE_CYCLES = 40;
  localparam int FRAME = 14;
  localparam int FRAMES_BEFORE_STOP = 3;

  // Limits by count
  localparam int HOLD_EDGES = 3;
  localparam int EPISODE_EDGES = 200;
  localparam int RUN_EDGES = 5000;
  localparam int REPORT_LIMIT = 20;

  // Release kinds
  localparam int BETWEEN_EDGES = 0;
  localparam int EDGE_TAKEN = 1;
  localparam int EDGE_MISSED = 2;

  // Where the next assertion falls
  localparam int IN_SIDE_P = 0;
  localparam int IN_SIDE_N = 1;
  localparam int IN_FRAME = 2;
  localparam int AT_END = 3;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic comp = 1'b0;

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

  ginkgo_ctrl dut (.*);

  wire [4:0] resets_p = {mid_cm_p, mid_lo_p, mid_hi_p, low_lo_p, low_hi_p};
  wire [4:0] resets_n = {mid_cm_n, mid_lo_n, mid_hi_n, low_lo_n, low_hi_n};
  wire [73:0] all_outputs = {dout, drdy, cal_done, cal_err, sample, drv_on, rst_top, cmp_en, cmp_cal,
                             h_p, h_n, cs_p, cs_n, m_p, m_n, l_p, l_n, dmy_p, dmy_n,
                             cc_p, cc_n, resets_p, resets_n, ft_p, ft_n};

  // Idle lines with the TOP reset high, MID to VCM, LOW to VSS, drivers on, the comparator
  // in its calibration mode, C_C at 16 and the fine trims at 0
  localparam logic [4:0] RESET_CM_LO = 5'b10010;
  localparam logic [73:0] IDLE_LINES = {10'b0, 8'b00001101, 8'b0, 4'b0, 12'b0, 2'b0,
                                        5'd16, 5'd16, RESET_CM_LO, RESET_CM_LO, 5'd0, 5'd0};

  // Name of each bit of all_outputs
  string line_name [74];
  int unknown_by_line [74];

  task automatic name_lines(input string name, input int width, inout int index);
    for (int i = width - 1; i >= 0; i--) begin
      if (width > 1)
        line_name[index] = $sformatf("%s[%0d]", name, i);
      else
        line_name[index] = name;
      index--;
    end
  endtask

  initial begin
    int index;
    index = 73;
    name_lines("dout", 10, index);
    name_lines("drdy", 1, index);
    name_lines("cal_done", 1, index);
    name_lines("cal_err", 1, index);
    name_lines("sample", 1, index);
    name_lines("drv_on", 1, index);
    name_lines("rst_top", 1, index);
    name_lines("cmp_en", 1, index);
    name_lines("cmp_cal", 1, index);
    name_lines("h_p", 4, index);
    name_lines("h_n", 4, index);
    name_lines("cs_p", 2, index);
    name_lines("cs_n", 2, index);
    name_lines("m_p", 3, index);
    name_lines("m_n", 3, index);
    name_lines("l_p", 3, index);
    name_lines("l_n", 3, index);
    name_lines("dmy_p", 1, index);
    name_lines("dmy_n", 1, index);
    name_lines("cc_p", 5, index);
    name_lines("cc_n", 5, index);
    name_lines("mid_cm_p", 1, index);
    name_lines("mid_lo_p", 1, index);
    name_lines("mid_hi_p", 1, index);
    name_lines("low_lo_p", 1, index);
    name_lines("low_hi_p", 1, index);
    name_lines("mid_cm_n", 1, index);
    name_lines("mid_lo_n", 1, index);
    name_lines("mid_hi_n", 1, index);
    name_lines("low_lo_n", 1, index);
    name_lines("low_hi_n", 1, index);
    name_lines("ft_p", 5, index);
    name_lines("ft_n", 5, index);
    foreach (unknown_by_line[i])
      unknown_by_line[i] = 0;
  end

  // Clock, with an optional release in the same time step just ahead of a rising edge
  logic release_on_edge = 1'b0;

  always begin
    #HALF;
    if (!clk && release_on_edge) begin
      rst_n = 1'b1;
      release_on_edge = 1'b0;
    end
    clk = ~clk;
  end

  int edge_count = 0;

  always @(posedge clk)
    edge_count++;

  // Comparator stand-in, a seeded 16-bit LFSR stepped in the low half
  logic [15:0] lfsr = 16'hace1;

  always @(negedge clk) begin
    #2;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    comp = lfsr[0];
  end

  // Results
  int unknown_outputs = 0;
  int reset_failures = 0;
  int sample_points = 0;
  bit checking = 1'b0;
  bit broken = 1'b0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      reset_failures++;
      if (reset_failures <= REPORT_LIMIT)
        $display("  FAIL at %0.3f ns: %s", $realtime, what);
      else if (reset_failures == REPORT_LIMIT + 1)
        $display("  further failures are counted, not printed");
    end
  endtask

  // Idle lines are due while RST_N is low and until the edge after the synchronizer lets go
  int idle_until = 0;

  function automatic int count_unknown(input logic [73:0] lines);
    int count = 0;
    for (int i = 0; i < 74; i++)
      if (lines[i] !== 1'b0 && lines[i] !== 1'b1)
        count++;
    return count;
  endfunction

  // Count unknown bits and check the idle lines at one sample point
  task automatic sample_point(input string where);
    logic [73:0] lines;
    lines = all_outputs;
    sample_points++;
    for (int i = 0; i < 74; i++)
      if (lines[i] !== 1'b0 && lines[i] !== 1'b1) begin
        unknown_outputs++;
        unknown_by_line[i]++;
        if (unknown_outputs <= REPORT_LIMIT)
          $display("  UNKNOWN %s is %b at %0.3f ns, %s", line_name[i], lines[i], $realtime, where);
        else if (unknown_outputs == REPORT_LIMIT + 1)
          $display("  further unknown bits are counted, not printed");
      end
    if (rst_n === 1'b0 || edge_count < idle_until)
      check(lines === IDLE_LINES, $sformatf("idle lines %s, lines %h against %h", where, lines, IDLE_LINES));
  endtask

  // Sample every output just after each CLK edge and in the middle of each half cycle
  always @(posedge clk or negedge clk) begin
    #STEP;
    if (checking)
      sample_point(clk ? "after a rising edge" : "after a falling edge");
    #(QUARTER - STEP);
    if (checking)
      sample_point(clk ? "in the middle of the high half" : "in the middle of the low half");
  end

  // Assert RST_N at once and check the idle lines a step later
  task automatic assert_reset(input string where);
    rst_n = 1'b0;
    idle_until = RUN_EDGES + 1;
    checking = 1'b1;
    #STEP;
    sample_point("one step after RST_N falls");
    $display("  RST_N asserted at %0.3f ns %s", $realtime - STEP, where);
  endtask

  // Release statistics
  int release_edge;
  int releases = 0;
  int planned = 0;
  int completed = 0;
  int fewest_done = RUN_EDGES;
  int most_done = 0;

  // Release RST_N after a hold, run to the stop, and assert it again there
  task automatic episode(input string name, input int kind, input realtime offset,
                         input int stop, input int cycle, input bit high);
    int n, k, synchronizer_edge, done, drdy_count;
    bit stopped;
    string drdy_edges, where;

    repeat (HOLD_EDGES) @(posedge clk);
    case (kind)
      EDGE_TAKEN: begin
        release_on_edge = 1'b1;
        @(posedge clk);
        #STEP;
        release_edge = edge_count;
      end
      EDGE_MISSED: begin
        // Release in the step of the edge, after the synchronizer took the low level
        rst_n <= 1'b1;
        #STEP;
        release_edge = edge_count;
      end
      default: begin
        #offset;
        rst_n = 1'b1;
        release_edge = edge_count;
      end
    endcase
    releases++;
    if (stop == IN_FRAME || stop == AT_END)
      planned++;
    $display("release %0d, %s", releases, name);

    synchronizer_edge = 0;
    done = 0;
    drdy_count = 0;
    drdy_edges = "";
    stopped = 1'b0;
    for (int i = 0; i < EPISODE_EDGES && !stopped; i++) begin
      @(posedge clk);
      #STEP;
      n = edge_count - release_edge;

      // Find the edge at which the synchronizer lets go
      if (synchronizer_edge == 0) begin
        if (dut.run === 1'b1) begin
          synchronizer_edge = n;
          idle_until = edge_count + 1;
        end else if (n >= SYNCHRONIZER_EDGE) begin
          check(1'b0, $sformatf("synchronizer still holds the state at edge %0d", n));
          break;
        end
      end

      // Check the start of each side and the phase of its trials
      if (synchronizer_edge > 0 && done == 0 && n > synchronizer_edge) begin
        k = (n - synchronizer_edge - SIDE_P_AFTER_SYNCHRONIZER) % SIDE_CYCLES;
        if (n == synchronizer_edge + SIDE_P_AFTER_SYNCHRONIZER)
          check({cs_p, cs_n} === 4'b1010 && dut.mode === 2'd1 && dut.side === 1'b0 && dut.cal_cycle === 6'd0,
                $sformatf("side P's first calibration cycle at edge %0d", n));
        if (n == synchronizer_edge + SIDE_N_AFTER_SYNCHRONIZER)
          check(dut.mode === 2'd1 && dut.side === 1'b1 && dut.cal_cycle === 6'd0,
                $sformatf("side N's first calibration cycle at edge %0d", n));
        if (n < synchronizer_edge + DONE_AFTER_SYNCHRONIZER)
          check({cmp_en, rst_top, cmp_cal} === {k % 2 == 1, k % 2 == 0, 1'b1},
                $sformatf("trial phase and comparator mode at edge %0d, calibration cycle %0d", n, k));
      end

      // Check CAL_DONE and DRDY
      if (done == 0 && cal_done === 1'b1)
        done = n;
      if (done == 0)
        check(cal_done === 1'b0 && drdy === 1'b0, $sformatf("CAL_DONE and DRDY low in calibration at edge %0d", n));
      else begin
        k = (n - done) % FRAME;
        check(cal_done === 1'b1, $sformatf("CAL_DONE stays high at edge %0d", n));
        check(drdy === (k == 0 && n > done), $sformatf("DRDY at edge %0d, frame cycle %0d", n, k));
        check(cmp_en === (k >= 4), $sformatf("comparator enable at edge %0d, frame cycle %0d", n, k));
        check(cmp_cal === 1'b0, $sformatf("comparator in its conversion mode at edge %0d", n));
        if (drdy === 1'b1) begin
          drdy_count++;
          drdy_edges = {drdy_edges, drdy_count > 1 ? ", " : "", $sformatf("%0d", n)};
        end
      end

      // Stop at the chosen cycle
      case (stop)
        IN_SIDE_P: stopped = synchronizer_edge > 0 && n == synchronizer_edge + SIDE_P_AFTER_SYNCHRONIZER + cycle;
        IN_SIDE_N: stopped = synchronizer_edge > 0 && n == synchronizer_edge + SIDE_N_AFTER_SYNCHRONIZER + cycle;
        default:   stopped = done > 0 && n == done + FRAMES_BEFORE_STOP * FRAME + cycle;
      endcase
    end

    if (!stopped) begin
      check(1'b0, {name, ": the release did not reach its stop"});
      broken = 1'b1;
      return;
    end

    // Report and check the start-up
    if (done > 0) begin
      $display("  synchronizer let go at edge %0d, CAL_DONE at edge %0d (%0d edges after the synchronizer), DRDY at edges %s",
               synchronizer_edge, done, done - synchronizer_edge, drdy_edges);
      completed++;
      if (done < fewest_done)
        fewest_done = done;
      if (done > most_done)
        most_done = done;
      check(done - synchronizer_edge == DONE_AFTER_SYNCHRONIZER,
            $sformatf("CAL_DONE %0d edges after the synchronizer lets go, %0d expected", done - synchronizer_edge, DONE_AFTER_SYNCHRONIZER));
      check(drdy_count == FRAMES_BEFORE_STOP, $sformatf("%0d DRDY pulses in %0d frames", drdy_count, FRAMES_BEFORE_STOP));
    end else
      $display("  synchronizer let go at edge %0d", synchronizer_edge);
    check(synchronizer_edge == SYNCHRONIZER_EDGE || (kind == EDGE_TAKEN && synchronizer_edge == SYNCHRONIZER_EDGE - 1),
          $sformatf("synchronizer lets go at edge %0d", synchronizer_edge));

    if (stop == AT_END)
      return;

    // Assert RST_N in the chosen half cycle
    #((high ? 0.3 : 0.8) * PERIOD - STEP);
    case (stop)
      IN_SIDE_P: check(dut.mode === 2'd1 && dut.side === 1'b0, "assertion in side P's calibration");
      IN_SIDE_N: check(dut.mode === 2'd1 && dut.side === 1'b1, "assertion in side N's calibration");
      default:   check(dut.mode === 2'd2 && dut.cycle === 4'(cycle), "assertion in a conversion frame");
    endcase
    check(clk === high, "CLK level at the assertion");
    case (stop)
      IN_SIDE_P: where = $sformatf("in side P's calibration cycle %0d", cycle);
      IN_SIDE_N: where = $sformatf("in side N's calibration cycle %0d", cycle);
      default:   where = $sformatf("in frame cycle %0d", cycle);
    endcase
    assert_reset({where, high ? ", CLK high" : ", CLK low"});
  endtask

  // Print the counts, withholding a passing count from a run that stopped short
  task automatic finish_test(input bit finished);
    $display("%0d sample points of 74 outputs", sample_points);
    foreach (unknown_by_line[i])
      if (unknown_by_line[i] > 0)
        $display("  %s unknown at %0d sample points", line_name[i], unknown_by_line[i]);
    if (reset_failures > 0)
      $display("FAIL %0d reset checks failed", reset_failures);
    if (finished || unknown_outputs > 0)
      $display("unknown_outputs = %0d", unknown_outputs);
    else
      $display("FAIL the test stopped short, so its unknown outputs are not counted");
    $display("reset_failures = %0d", reset_failures);
    $finish(0);
  endtask

  initial begin
    // Power up with RST_N unknown, then assert it before the first edge
    $display("power-up with RST_N unknown");
    #(0.37 * PERIOD);
    $display("  %0d of 74 outputs unknown before RST_N falls", count_unknown(all_outputs));
    assert_reset("from power-up");

    // Releases at phases of CLK, each followed by an assertion elsewhere
    episode("on a rising edge, after the synchronizer samples", EDGE_MISSED, 0.0, IN_FRAME, 6, 1'b0);
    episode("0.3 of the period after a rising edge", BETWEEN_EDGES, 0.3 * PERIOD, IN_SIDE_P, 17, 1'b1);
    episode("1/8 of the period after a rising edge", BETWEEN_EDGES, PERIOD / 8.0, IN_FRAME, 9, 1'b1);
    episode("0.7 of the period after a rising edge", BETWEEN_EDGES, 0.7 * PERIOD, IN_SIDE_N, 16, 1'b0);
    episode("1/4 of the period after a rising edge", BETWEEN_EDGES, PERIOD / 4.0, IN_FRAME, 13, 1'b0);
    episode("3/8 of the period after a rising edge", BETWEEN_EDGES, 3.0 * PERIOD / 8.0, IN_FRAME, 1, 1'b1);
    episode("0.45 of the period after a rising edge", BETWEEN_EDGES, 0.45 * PERIOD, IN_SIDE_P, 16, 1'b0);
    episode("on a falling edge", BETWEEN_EDGES, HALF, IN_FRAME, 3, 1'b0);
    episode("5/8 of the period after a rising edge", BETWEEN_EDGES, 5.0 * PERIOD / 8.0, IN_FRAME, 7, 1'b1);
    episode("0.95 of the period after a rising edge", BETWEEN_EDGES, 0.95 * PERIOD, IN_SIDE_N, 17, 1'b1);
    episode("3/4 of the period after a rising edge", BETWEEN_EDGES, 3.0 * PERIOD / 4.0, IN_FRAME, 11, 1'b0);
    episode("7/8 of the period after a rising edge", BETWEEN_EDGES, 7.0 * PERIOD / 8.0, IN_FRAME, 4, 1'b1);
    episode("on a rising edge, taken by the synchronizer", EDGE_TAKEN, 0.0, IN_FRAME, 8, 1'b0);
    episode("one step after a rising edge", BETWEEN_EDGES, STEP, IN_FRAME, 10, 1'b1);
    episode("one step before a rising edge", BETWEEN_EDGES, PERIOD - STEP, AT_END, 2, 1'b0);

    // Check the spread over the release phases
    $display("%0d releases, %0d ran to the frames", releases, completed);
    if (completed > 0)
      $display("CAL_DONE rose %0d to %0d edges after RST_N rose", fewest_done, most_done);
    check(completed == planned, $sformatf("%0d of %0d releases ran to the frames", completed, planned));
    check(most_done - fewest_done <= 1, "CAL_DONE moves by at most one edge with the release phase");
    finish_test(!broken);
  end

  // Stop a run that hangs
  initial begin
    repeat (RUN_EDGES) @(posedge clk);
    check(1'b0, $sformatf("the run reached its limit of %0d rising edges", RUN_EDGES));
    broken = 1'b1;
    finish_test(1'b0);
  end

endmodule
