`timescale 1ns / 1ps

// bank_ctrl as d_cosim sees it, ports in this order:
//   inputs  clk rst_n fgrst_req
//   outputs cmp_clk pre_b smp_b hrst_b rrst_b ramp_en rst valid arm bus[7:0] copy
// The reset is held high until 10 ps and then follows rst_n, because d_cosim
// starts every input at 0 without an event and the flops would never see
// their asynchronous reset.
module bank_ctrl_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fgrst_req,
    output logic       cmp_clk,
    output logic       pre_b,
    output logic       smp_b,
    output logic       hrst_b,
    output logic       rrst_b,
    output logic       ramp_en,
    output logic       rst,
    output logic       valid,
    output logic       arm,
    output logic [7:0] bus,
    output logic       copy
);

  logic reset_n = 1'b1;

  initial #0.01 reset_n = rst_n;
  always @(rst_n) if ($realtime > 0.01) reset_n = rst_n;

  bank_ctrl control (
      .clk, .rst_n(reset_n), .fgrst_req, .cmp_clk, .cmp_clk_n(), .pre_b, .smp_b, .hrst_b,
      .rrst_b, .ramp_en, .rst, .valid, .arm, .copy, .bus, .count(), .gate_window(), .clear()
  );

endmodule
