`timescale 1ns / 1ps

// The bank's logic around N column models, each pixel with its own mismatch
// draw, converting pH 6.75, 7.0 and 7.25 after one floating-gate reset.
module bank_run #(
`include "column_parameters.svh"
    ,
    parameter int  N        = 64,
    parameter int  SEED     = 1,
    // pixel against its replica: A_VT = 3.9 mV um over 4 um2 each, two devices
    parameter real FG_SIGMA = 2.76e-3
);

  localparam real HALF_PERIOD_NS = CLK_PERIOD * 0.5e9;
  localparam real FRAME_NS       = 320.0 * CLK_PERIOD * 1.0e9;
  localparam int  STEPS          = 3;

  function automatic real ph_step(input int i);
    ph_step = PH_RESET - 0.25 + 0.25 * i;
  endfunction

  logic           clk = 1'b1, rst_n, fgrst_req = 1'b0;
  real            ph = PH_RESET;
  logic [N-1:0]   cmp, cmp_clk;
  logic           pre_b, smp_b, hrst_b, rrst_b, ramp_en, rst, valid;
  logic [8*N-1:0] code;

  always #(HALF_PERIOD_NS) clk = ~clk;

  bank #(.N(N)) control (
      .clk, .rst_n, .fgrst_req, .cmp, .cmp_clk, .pre_b, .smp_b, .hrst_b, .rrst_b, .ramp_en, .rst,
      .valid, .code
  );

  // mismatch draws, one a pixel
  real offset[N];
  int  seed = SEED;

  initial
    for (int k = 0; k < N; k++) offset[k] = FG_SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6;

  for (genvar k = 0; k < N; k++) begin : g_column
    real n1, vs, vr;

    column_analog #(
`include "column_overrides.svh"
    ) analog (
        .pre_b, .smp_b, .hrst_b, .rrst_b, .ramp_en, .rst, .cmp_clk(cmp_clk[k]), .ph,
        .fg_offset(offset[k]), .cmp_offset(0.0), .cmp(cmp[k]), .n1, .vs, .vr
    );
  end

  initial begin
    fork
      begin
        #(FRAME_NS * (STEPS + 8) + 1.0e5);
        $fatal(1, "bank_run did not finish");
      end
    join_none

    // logic reset, then the floating gate reset at PH_RESET
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #1.0 rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #1.0 fgrst_req = 1'b1;
    repeat (2) @(posedge clk);
    #1.0 fgrst_req = 1'b0;
    @(posedge rst);
    @(negedge rst);

    // Each pH is applied as S0 opens and held until its sample is integrated;
    // its codes come out one frame later.
    @(posedge smp_b);
    ph = ph_step(0);
    for (int i = 0; i < STEPS; i++) begin
      @(posedge smp_b);
      #1.0;
      if (i + 1 < STEPS) ph = ph_step(i + 1);
      @(posedge valid);
      @(negedge valid);
      for (int k = 0; k < N; k++)
        $display("bank column = %0d ph = %f offset = %e code = %0d", k, ph_step(i), offset[k], code[8*k +: 8]);
    end
    $finish;
  end

endmodule
