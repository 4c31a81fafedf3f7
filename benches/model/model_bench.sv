// Model testbench: calibration, transfers and a sine through the controller

`timescale 1ns/1ps

module model_bench;

  localparam real PERIOD = 71.4;
  localparam real FRAME = 14 * PERIOD;
  localparam real PI = 3.14159265358979;

  // Records, from plusargs
  int resolution = 128;
  int sine_samples = 1024;
  int sine_cycles = 509;
  real sine_dbfs = -0.5;
  int balance_transfer = 0;
  string folder = ".";

  logic clk = 1'b0, rst_n = 1'b0;
  logic comp;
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
  ginkgo_model model (.*);
  transitions search ();

  always #(PERIOD / 2) clk = ~clk;

  // Differential input: a level or a sine from a start time
  typedef enum {HOLD, SINE} shape_t;
  shape_t shape = HOLD;
  real start_time = 0.0, level = 0.0, amplitude = 0.0, frequency = 0.0;

  // Move the input only while it is sampled, the model reads it then
  always @(posedge clk) if (sample) begin
    real t, difference, slope;
    t = ($realtime - start_time) * 1e-9;
    case (shape)
      SINE: begin
        difference = amplitude * $sin(2 * PI * frequency * t);
        slope = amplitude * 2 * PI * frequency * $cos(2 * PI * frequency * t);
      end
      default: begin
        difference = level;
        slope = 0.0;
      end
    endcase
    vinp = model.vcm + difference / 2;
    vinn = model.vcm - difference / 2;
    slope_p = slope / 2;
    slope_n = -slope / 2;
  end

  // Record codes into a file
  task automatic record(input string name, input int count);
    int file, taken;
    file = $fopen({folder, "/", name}, "w");
    if (file == 0) begin
      $display("model_bench: error: cannot write %s/%s", folder, name);
      $finish;
    end
    taken = 0;
    while (taken < count) begin
      @(posedge clk);
      if (drdy) begin
        $fdisplay(file, "%0d", dout);
        taken++;
      end
    end
    $fclose(file);
  endtask

  // Wait for the start of a frame, at its first rising edge
  task automatic frame_start;
    do @(posedge clk); while (!drdy);
  endtask

  // Find every transition of the static transfer to 1/resolution LSB. DRDY brings the code of the
  // level set at the DRDY before it, so each conversion's level is set as the last code comes out.
  task automatic run_transitions(input string name);
    real span, lsb, level_set, next_level;
    bit finished, first;
    lsb = 2 * model.vref / 1024;
    span = 2 * model.vref * 1.02;
    search.start(-span / 2, span / 2, lsb, lsb / resolution);
    shape = HOLD;
    first = 1'b1;
    finished = 1'b0;
    level_set = 0.0;
    while (!finished) begin
      frame_start();
      if (!first) search.report(level_set, int'(dout));
      first = 1'b0;
      search.next(next_level, finished);
      level = next_level;
      level_set = next_level;
    end
    search.write({folder, "/", name});
    $display("model_bench: %s holds the transitions to 1/%0d LSB from %0d conversions, %0d contradicting a monotonic transfer",
             name, resolution, search.conversions, search.contradictions);
    level = 0.0;
  endtask

  // Coherent sine, amplitude in dBFS of the VREF differential peak
  task automatic run_sine(input string name);
    frame_start();
    shape = SINE;
    amplitude = model.vref * $pow(10.0, sine_dbfs / 20);
    frequency = sine_cycles / (sine_samples * FRAME * 1e-9);
    start_time = $realtime + 3.5 * PERIOD;
    @(posedge clk);
    frame_start();
    record(name, sine_samples);
    shape = HOLD;
    level = 0.0;
  endtask

  function automatic int abs_of(input int value);
    abs_of = value < 0 ? -value : value;
  endfunction

  function automatic int max_of(input int first, second);
    max_of = first > second ? first : second;
  endfunction

  task automatic set_noise(input bit on);
    model.comparator_noise_on = on;
    model.ktc_noise_on = on;
  endtask

  // Balance of each side without noise, the fractional code where the weight error crosses zero
  task automatic balance(input int side, output real code_at_zero, output real stored_error_lsb);
    real error [32];
    real found;
    logic [4:0] stored;
    for (int code = 0; code < 32; code++) begin
      model.conversion_weight_error(side, 5'(code), found);
      error[code] = found;
    end
    code_at_zero = -1.0;
    for (int code = 0; code < 31; code++)
      if (error[code] >= 0.0 && error[code + 1] < 0.0)
        code_at_zero = code + error[code] / (error[code] - error[code + 1]);
    stored = (side == 0) ? cc_p : cc_n;
    stored_error_lsb = error[stored];
    $display("model_bench: side %s weight error %.4f LSB at code 0, %.4f at 16, %.4f at 31",
             side == 0 ? "P" : "N", error[0], error[16], error[31]);
  endtask

  initial begin
    real balance_p, balance_n, error_p, error_n;
    void'($value$plusargs("resolution=%d", resolution));
    void'($value$plusargs("sine_samples=%d", sine_samples));
    void'($value$plusargs("sine_cycles=%d", sine_cycles));
    void'($value$plusargs("sine_dbfs=%f", sine_dbfs));
    void'($value$plusargs("folder=%s", folder));
    void'($value$plusargs("balance_transfer=%d", balance_transfer));

    // Reset, then calibrate with noise on every decision
    set_noise(1);
    repeat (3) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    $display("model_bench: calibrating");
    wait (cal_done === 1'b1);
    @(posedge clk);
    $display("model_bench: trim P %0d N %0d, fine P %0d N %0d, flips P %0d %0d, N %0d %0d, stored P %0d N %0d, cal_err %0d",
             ctrl.trim_p, ctrl.trim_n, ctrl.fine_p, ctrl.fine_n, ctrl.flip_a_p, ctrl.flip_b_p, ctrl.flip_a_n, ctrl.flip_b_n,
             cc_p, cc_n, cal_err);
    $display("trim_p = %0d", ctrl.trim_p);
    $display("fine_p = %0d", ctrl.fine_p);
    $display("flip_a_p = %0d", ctrl.flip_a_p);
    $display("flip_b_p = %0d", ctrl.flip_b_p);
    $display("stored_p = %0d", cc_p);
    $display("trim_n = %0d", ctrl.trim_n);
    $display("fine_n = %0d", ctrl.fine_n);
    $display("flip_a_n = %0d", ctrl.flip_a_n);
    $display("flip_b_n = %0d", ctrl.flip_b_n);
    $display("stored_n = %0d", cc_n);
    $display("flip_spread_codes = %0d", max_of(abs_of(int'(ctrl.flip_a_p) - int'(ctrl.flip_b_p)),
                                               abs_of(int'(ctrl.flip_a_n) - int'(ctrl.flip_b_n))));
    $display("cal_err = %0d", cal_err);

    // Compare the stored codes with the noiseless balance
    balance(0, balance_p, error_p);
    balance(1, balance_n, error_n);
    $display("balance_p = %.3f", balance_p);
    $display("balance_n = %.3f", balance_n);
    $display("stored_error_p_steps = %.3f", cc_p - balance_p);
    $display("stored_error_n_steps = %.3f", cc_n - balance_n);
    $display("stored_code_error_steps = %.3f", (cc_p - balance_p) * (cc_p - balance_p) > (cc_n - balance_n) * (cc_n - balance_n)
             ? ((cc_p > balance_p) ? cc_p - balance_p : balance_p - cc_p) : ((cc_n > balance_n) ? cc_n - balance_n : balance_n - cc_n));
    $display("stored_error_p_lsb = %.4f", error_p);
    $display("stored_error_n_lsb = %.4f", error_n);

    // Find the static transfer without noise; the calibration before it had noise on every decision
    $display("model_bench: transitions to 1/%0d LSB, without noise", resolution);
    set_noise(0);
    run_transitions("transitions.txt");

    // Convert a sine with kT/C and comparator noise
    $display("model_bench: sine of %0d cycles in %0d samples at %.1f dBFS, with noise", sine_cycles, sine_samples, sine_dbfs);
    set_noise(1);
    run_sine("sine.txt");
    set_noise(0);

    // Transfer with C_C held at the code nearest the noiseless balance, the calibration's ideal.
    // It feeds no row, so it runs only when asked for, outside CI.
    if (balance_transfer != 0) begin
      frame_start();
      @(negedge clk);
      model.given_cc[0] = 5'($rtoi(balance_p + 0.5));
      model.given_cc[1] = 5'($rtoi(balance_n + 0.5));
      model.hold_cc_given = 1;
      $display("model_bench: transitions with C_C held at %0d and %0d, the codes nearest the balance, without noise",
               model.given_cc[0], model.given_cc[1]);
      run_transitions("transitions_balance.txt");
      frame_start();
      @(negedge clk);
      model.hold_cc_given = 0;
    end

    // Transfer with C_C held at mid-scale, the DAC as drawn
    frame_start();
    @(negedge clk);
    model.hold_cc_mid = 1;
    $display("model_bench: transitions with C_C held at 16, without noise");
    run_transitions("transitions_uncalibrated.txt");

    $display("decisions = %0d", model.decisions);
    $display("solves = %0d", model.solves);
    $display("iterations = %0d", model.iterations);
    $display("shorted_resets = %0d", model.shorted_resets);
    $display("floating_cc_changes = %0d", model.floating_cc_changes);
    $display("model_bench: done");
    $finish;
  end

endmodule
