`timescale 1ns / 1ps

// Comparator clock gate and code capture of one column in a bank. The gate
// passes the bank's comparator clock until the comparator has decided, and
// again after the ramp for the clearing edge of cycle 304. The capture
// latches follow the Gray count bus while the bank arms them and close when
// the comparator output rises, and the copy in slot 32 (cycles 256 to 263)
// moves them to the code latches, which hold the code until the next copy.

`ifndef CTRL_DELAY
  `ifdef SYNTHESIS
    `define CTRL_DELAY
  `else
    `ifndef CTRL_STAGE
      `define CTRL_STAGE 0.2
    `endif
    `define CTRL_DELAY #(`CTRL_STAGE)
  `endif
`endif

module column_capture (
    input  logic       rst_n,
    input  logic       cmp_clk,
    input  logic       ramp_en,
    input  logic       arm,
    input  logic       copy,
    input  logic [7:0] bus,
    input  logic       cmp,
    output logic       column_clk,
    output logic [7:0] code
);

  // Comparator clock gate
  // The latch is transparent while cmp_clk is low. A decision that lands
  // after the falling edge still closes the gate before the next edge.
  logic column_gate;

  always_latch
    if (!cmp_clk) column_gate <= `CTRL_DELAY !(cmp && ramp_en);

  assign column_clk = cmp_clk & column_gate;

  // Capture latches
  // The bus changes once a count, so a latch that closes while it moves
  // reads one of two neighbouring counts.
  logic [7:0] held, code_gray;
  logic       held_open;

  assign held_open = arm & ~cmp;

`ifdef SYNTHESIS
  // Kit latches with a reset of their own, so that the flow does not build
  // the reset of sixteen latches a column from gates
  for (genvar i = 0; i < 8; i++) begin : g_latch
    sg13g2_dlhrq_1 held_latch (.D(bus[i]), .GATE(held_open), .RESET_B(rst_n), .Q(held[i]));
    sg13g2_dlhrq_1 code_latch (.D(held[i]), .GATE(copy), .RESET_B(rst_n), .Q(code_gray[i]));
  end
`else
  always_latch
    if (!rst_n)         held <= `CTRL_DELAY 8'd0;
    else if (held_open) held <= `CTRL_DELAY bus;

  always_latch
    if (!rst_n)     code_gray <= `CTRL_DELAY 8'd0;
    else if (copy)  code_gray <= `CTRL_DELAY held;
`endif

  // Gray to binary after the code latches, so the XOR chain moves once a
  // conversion and not with the bus
  for (genvar i = 0; i < 8; i++) begin : g_binary
    assign code[i] = ^code_gray[7:i];
  end

endmodule
