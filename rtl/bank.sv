`timescale 1ns / 1ps

// A bank of N columns: one bank_ctrl and a column_capture for each column
module bank #(
    parameter int N = 64
) (
    input  logic           clk,
    input  logic           rst_n,
    input  logic           fgrst_req,
    input  logic [N-1:0]   cmp,
    output logic [N-1:0]   cmp_clk,
    output logic           pre_b,
    output logic           smp_b,
    output logic           hrst_b,
    output logic           rrst_b,
    output logic           ramp_en,
    output logic           rst,
    output logic           valid,
    output logic [8*N-1:0] code
);

  logic       bank_clk, arm, copy;
  logic [7:0] bus;

  bank_ctrl control (
      .clk, .rst_n, .fgrst_req, .cmp_clk(bank_clk), .cmp_clk_n(), .pre_b, .smp_b, .hrst_b,
      .rrst_b, .ramp_en, .rst, .valid, .arm, .copy, .bus, .count(), .gate_window(), .clear()
  );

  // In simulation the bus reaches column k BUS_STEP * k after the register,
  // so the far column sees the line's delay.
  for (genvar k = 0; k < N; k++) begin : g_column
    logic [7:0] bus_here;

`ifdef SYNTHESIS
    assign bus_here = bus;
`else
  `ifndef BUS_STEP
    `define BUS_STEP 0.01
  `endif
    assign #(`BUS_STEP * k) bus_here = bus;
`endif

    column_capture capture (
        .rst_n, .cmp_clk(bank_clk), .ramp_en, .arm, .copy, .bus(bus_here), .cmp(cmp[k]),
        .column_clk(cmp_clk[k]), .code(code[8*k +: 8])
    );
  end

endmodule
