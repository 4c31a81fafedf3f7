// Model side of the agreement testbench: calibration, then one conversion of each DC input

`timescale 1ns/1ps

module agreement;

  localparam real PERIOD = 71.4;

  string inputs = "";
  real levels [$];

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

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    int file, count, code;
    real level;
    if (!$value$plusargs("inputs=%s", inputs)) begin
      $display("agreement: error: no +inputs=FILE");
      $finish;
    end
    file = $fopen(inputs, "r");
    if (file == 0) begin
      $display("agreement: error: cannot read %s", inputs);
      $finish;
    end
    while ($fscanf(file, "%f", level) == 1)
      levels.push_back(level);
    $fclose(file);

    // Transistors are silent in transient, so the model runs without noise
    model.comparator_noise_on = 0;
    model.ktc_noise_on = 0;

    repeat (3) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    wait (cal_done === 1'b1);
    @(posedge clk);
    $display("trim_p_model = %0d", ctrl.trim_p);
    $display("fine_p_model = %0d", ctrl.fine_p);
    $display("flip_a_p_model = %0d", ctrl.flip_a_p);
    $display("flip_b_p_model = %0d", ctrl.flip_b_p);
    $display("stored_p_model = %0d", cc_p);
    $display("trim_n_model = %0d", ctrl.trim_n);
    $display("fine_n_model = %0d", ctrl.fine_n);
    $display("flip_a_n_model = %0d", ctrl.flip_a_n);
    $display("flip_b_n_model = %0d", ctrl.flip_b_n);
    $display("stored_n_model = %0d", cc_n);
    $display("cal_err_model = %0d", cal_err);

    // Hold each input from the frame before its own, and take the code of its frame
    foreach (levels[index]) begin
      vinp = model.vcm + levels[index] / 2;
      vinn = model.vcm - levels[index] / 2;
      count = 0;
      while (count < 2) begin
        @(posedge clk);
        if (drdy) begin
          count++;
          code = dout;
        end
      end
      $display("agreement: input %0d at %.4f V converts to %0d", index, levels[index], code);
      $display("model_code_%0d = %0d", index, code);
    end
    $display("agreement: done");
    $finish;
  end

endmodule
