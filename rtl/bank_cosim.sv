`timescale 1ns / 1ps

// One column of a bank as d_cosim sees it: bank_ctrl and one column_capture,
// with the column's own gated comparator clock on cmp_clk and today's column
// ports. d_cosim starts every input at 0 without an event, so the
// asynchronous reset would never fire. We hold the internal reset high until
// 10 ps and then copy rst_n, which gives the flops a falling edge whenever
// rst_n starts low.
module bank_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       fgrst_req,
    output logic       cmp_clk,
    output logic       pre_b,
    output logic       smp_b,
    output logic       hrst_b,
    output logic       rrst_b,
    output logic       ramp_en,
    output logic       rst,
    output logic [7:0] code,
    output logic       valid
);

  logic reset_n = 1'b1;

  initial #0.01 reset_n = rst_n;
  always @(rst_n) if ($realtime > 0.01) reset_n = rst_n;

  logic       bank_clk, arm, copy;
  logic [7:0] bus;

  bank_ctrl control (
      .clk, .rst_n(reset_n), .fgrst_req, .cmp_clk(bank_clk), .cmp_clk_n(), .pre_b, .smp_b,
      .hrst_b, .rrst_b, .ramp_en, .rst, .valid, .arm, .copy, .bus, .count(), .gate_window(), .clear()
  );

  column_capture capture (
      .rst_n(reset_n), .cmp_clk(bank_clk), .ramp_en, .arm, .copy, .bus, .cmp,
      .column_clk(cmp_clk), .code
  );

endmodule
