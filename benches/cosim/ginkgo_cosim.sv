// Ginkgo controller for d_cosim

`timescale 1ns/1ps

// The lines leave in three ports of at most 28 bits, in the order of q, because
// the Icarus shim of ngspice keeps a port in one 32-bit word and hangs on a
// wider one. Each port maps to its nodes most significant bit first.
module ginkgo_cosim (input [2:0] din, output [17:0] q_status, output [27:0] q_side_p, output [27:0] q_side_n);

  wire [73:0] q;
  assign {q_status, q_side_p, q_side_n} = q;

  wire clk = din[2];
  wire comp = din[0];

  // Give the controller a reset edge at 1 ps. RST_N may start low with no
  // edge, and the asynchronous reset of the RTL acts only on an edge.
  logic power_up = 1'b1;
  logic power_reset = 1'b0;

  initial begin
    #0.001 {power_up, power_reset} = 2'b01;
    #0.001 power_reset = 1'b0;
  end

  wire rst_n = power_up | (din[1] & !power_reset);

  wire [9:0] dout;
  wire drdy, cal_done, cal_err, sample, drv_on, rst_top, cmp_en, cmp_cal;
  wire [3:0] h_p, h_n;
  wire [1:0] cs_p, cs_n;
  wire [2:0] m_p, m_n, l_p, l_n;
  wire dmy_p, dmy_n;
  wire [4:0] cc_p, cc_n;
  wire mid_cm_p, mid_lo_p, mid_hi_p, low_lo_p, low_hi_p;
  wire mid_cm_n, mid_lo_n, mid_hi_n, low_lo_n, low_hi_n;
  wire [4:0] ft_p, ft_n;

  ginkgo_ctrl ctrl (.*);

  // Pack the lines, most significant first
  wire [27:0] side_p = {h_p, cs_p, m_p, l_p, dmy_p, cc_p, mid_cm_p, mid_lo_p, mid_hi_p, low_lo_p, low_hi_p, ft_p};
  wire [27:0] side_n = {h_n, cs_n, m_n, l_n, dmy_n, cc_n, mid_cm_n, mid_lo_n, mid_hi_n, low_lo_n, low_hi_n, ft_n};

  assign q = {dout, drdy, cal_done, cal_err, sample, drv_on, rst_top, cmp_en, cmp_cal, side_p, side_n};

  // Report each code
  always @(posedge drdy)
    $strobe("\nginkgo: code %0d at %0.3f", dout, $realtime);

  // Report the calibration. Each report starts on a new line because the
  // progress count of ngspice in batch mode ends in a bare carriage return.
  always @(posedge cal_done) begin
    $strobe("\ntrim_p = %0d", ctrl.trim_p);
    $strobe("fine_p = %0d", ctrl.fine_p);
    $strobe("flip_a_p = %0d", ctrl.flip_a_p);
    $strobe("flip_b_p = %0d", ctrl.flip_b_p);
    $strobe("stored_p = %0d", cc_p);
    $strobe("trim_n = %0d", ctrl.trim_n);
    $strobe("fine_n = %0d", ctrl.fine_n);
    $strobe("flip_a_n = %0d", ctrl.flip_a_n);
    $strobe("flip_b_n = %0d", ctrl.flip_b_n);
    $strobe("stored_n = %0d", cc_n);
    $strobe("cal_err = %0d", cal_err);
  end

endmodule
