`timescale 1ns / 1ps

// One column on its own: the bank's count and sequencer for a single column,
// with the synchronised capture of the binary count. The comparator runs on
// the bank's gated clock, its synchroniser runs until the first synchronised
// crossing, and the count at that crossing is latched and moved to code at
// cycle 264.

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

module column_ctrl (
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

  logic [8:0] count;
  logic       cmp_clk_n, gate_window, clear;

  bank_ctrl control (
      .clk, .rst_n, .fgrst_req, .cmp_clk, .cmp_clk_n, .pre_b, .smp_b, .hrst_b, .rrst_b,
      .ramp_en, .rst, .valid, .arm(), .copy(), .bus(), .count, .gate_window, .clear
  );

  // Synchroniser
  // Cleared in slot 39, after the clock of cycle 304 has returned the
  // comparator to "above", so the first two edges of a ramp see a clean 0.
  // Its clock stops once the count is captured. captured changes only while
  // cmp_clk is low, so sync_clk needs no gate latch.
  logic            cmp_meta, cmp_sync, sync_clear_n, captured;
  (* keep *) logic sync_clk;

  assign sync_clear_n = rst_n & ~clear;
  assign sync_clk     = ~(cmp_clk_n | captured);

  always_ff @(posedge sync_clk or negedge sync_clear_n)
    if (!sync_clear_n) {cmp_sync, cmp_meta} <= `CTRL_DELAY 2'b00;
    else               {cmp_sync, cmp_meta} <= `CTRL_DELAY {cmp_meta, cmp};

  // Capture
  // cmp_sync rises just after edge n of a synchronised crossing and opens the
  // count latches until clk falls in the same cycle, 2.5 ns after the edge.
  // They may open while the count still ripples, which is harmless, but never
  // close them earlier, because the six ripple stages and the modulo-5 stage
  // need most of that half period to settle (127 passes through 126, 124, ...
  // before 128). The latched count is n, two above the cycle of the comparator
  // flip. Count 257, the first odd count of slot 32, forces the capture, so no
  // crossing reads 255. At edge 256 bit 0 falls one stage after the edge and
  // gate_window rises only after the phase clock, so force_capture stays low.
  // captured is set when the pulse ends and blocks every later pulse.
  logic       force_capture, capture_clk;
  logic [7:0] count_low, held_stored, held;

  assign count_low     = count[7:0];
  assign force_capture = ramp_en & gate_window & count[0];
  assign capture_clk   = sync_clk & (cmp_sync | force_capture);

  always_ff @(negedge capture_clk or negedge sync_clear_n)
    if (!sync_clear_n) captured <= `CTRL_DELAY 1'b0;
    else               captured <= `CTRL_DELAY 1'b1;

  // Reset to 2, which reads as code 0, because hrst_b is low from reset until
  // cycle 0 and so the code latches are open then. Bit 1 is stored inverted,
  // so that every latch has a plain reset to 0 and takes its bit straight
  // from the ripple stage, without a buffer toggling at 100 MHz.
  always_latch
    if (!rst_n)           held_stored <= `CTRL_DELAY 8'd0;
    else if (capture_clk) held_stored <= `CTRL_DELAY count_low ^ 8'd2;

  assign held = held_stored ^ 8'd2;

  // Code output, open in slot 33 while hrst_b is low
  always_latch
    if (!rst_n)       code <= `CTRL_DELAY 8'd0;
    else if (!hrst_b) code <= `CTRL_DELAY held - 8'd2;

endmodule
