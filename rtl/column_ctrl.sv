`timescale 1ns / 1ps

// Sequencer and single-slope count of one column, one conversion every 320
// clk cycles. A 9-bit ripple count is both the timebase and the ADC count, and
// the phase registers are clocked once every 8 cycles from count bit 2. The
// comparator and its synchroniser run on a latch-gated clk, and the count at
// the first synchronised crossing is latched and moved to code at cycle 264.

// Clock-to-output delay of every storage element, for simulation only.
`ifdef SYNTHESIS
  `define CTRL_DELAY
`else
  `ifndef CTRL_STAGE
    `define CTRL_STAGE 0.2
  `endif
  `define CTRL_DELAY #(`CTRL_STAGE)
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

  // Ripple count
  // Each stage stores its count bit inverted and is clocked by the rising
  // output of the stage below. Reset (Q = 0) then loads count 319, so the
  // first clk edge after reset wraps to cycle 0 exactly as in normal running.
  logic [5:0] low_n;
  logic [2:0] high;
  logic [8:0] count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) low_n[0] <= `CTRL_DELAY 1'b0;
    else        low_n[0] <= `CTRL_DELAY ~low_n[0];

  for (genvar i = 1; i < 6; i++) begin : g_ripple
    always_ff @(posedge low_n[i-1] or negedge rst_n)
      if (!rst_n) low_n[i] <= `CTRL_DELAY 1'b0;
      else        low_n[i] <= `CTRL_DELAY ~low_n[i];
  end

  // count / 64, modulo 5
  always_ff @(posedge low_n[5] or negedge rst_n)
    if (!rst_n)             high <= `CTRL_DELAY 3'd4;
    else if (high == 3'd4)  high <= `CTRL_DELAY 3'd0;
    else                    high <= `CTRL_DELAY high + 3'd1;

  assign count = {high, ~low_n};

  // Phase registers
  // Clocked when count bit 2 falls (cycles 0, 8, ..., 312). At that edge bits
  // 3 and up still hold the previous slot and ripple only afterwards, so the
  // registers decode the slot that is starting from the one that has ended.
  logic       slot_clk;
  logic [5:0] slot, slot_next;
  logic       clear;
  logic       fg_seen;
  logic       blank_first, blank_second;

  assign slot_clk  = low_n[2];
  assign slot      = count[8:3];
  assign slot_next = (slot == 6'd39) ? 6'd0 : slot + 6'd1;

  always_ff @(posedge slot_clk or negedge rst_n)
    if (!rst_n) begin
      pre_b   <= `CTRL_DELAY 1'b0;
      hrst_b  <= `CTRL_DELAY 1'b0;
      rrst_b  <= `CTRL_DELAY 1'b0;
      smp_b   <= `CTRL_DELAY 1'b0;
      ramp_en <= `CTRL_DELAY 1'b0;
      clear   <= `CTRL_DELAY 1'b0;
      valid   <= `CTRL_DELAY 1'b0;
      rst     <= `CTRL_DELAY 1'b0;
    end else begin
      pre_b   <= `CTRL_DELAY slot_next != 6'd1;
      hrst_b  <= `CTRL_DELAY slot_next != 6'd33;
      rrst_b  <= `CTRL_DELAY !(slot_next >= 6'd33 && slot_next <= 6'd38);
      smp_b   <= `CTRL_DELAY slot_next < 6'd35;
      ramp_en <= `CTRL_DELAY slot_next <= 6'd32;
      clear   <= `CTRL_DELAY slot_next == 6'd39;
      valid   <= `CTRL_DELAY slot_next == 6'd33
                             && !(fg_seen || rst || blank_first || blank_second);
      if (slot_next == 6'd12 && (rst || fg_seen))
        rst   <= `CTRL_DELAY !rst;
    end

  // Floating-gate reset request
  // The request edge sets a flag that is synchronised on count bit 5 (cycles
  // 0, 64, ..., 256), well away from the cycle 96 and 264 edges that read it.
  // The flag is held clear while rst is high, so a request during a reset is
  // absorbed by it.
  logic fg_pending, fg_meta, fg_clear_n;

  assign fg_clear_n = rst_n & ~rst;

  always_ff @(posedge fgrst_req or negedge fg_clear_n)
    if (!fg_clear_n) fg_pending <= `CTRL_DELAY 1'b0;
    else             fg_pending <= `CTRL_DELAY 1'b1;

  always_ff @(posedge low_n[5] or negedge rst_n)
    if (!rst_n) {fg_seen, fg_meta} <= `CTRL_DELAY 2'b00;
    else        {fg_seen, fg_meta} <= `CTRL_DELAY {fg_meta, fg_pending};

  // Code blanking at cycle 264
  // The two codes after a release carry a sample integrated partly under
  // reset. Reset blanks the first code, whose sample was never integrated.
  always_ff @(negedge hrst_b or negedge rst_n)
    if (!rst_n) {blank_second, blank_first} <= `CTRL_DELAY 2'b10;
    else        {blank_second, blank_first} <= `CTRL_DELAY {blank_first, rst};

  // Comparator clock gate
  // Enabled for edges 0 to 263 and 304. Bit 8 marks the last ramp slot, and
  // bits 8, 5 and 3 pick cycles 303 and 319 out of the last 64. The latch is
  // transparent while clk is low, so count ripple never reaches cmp_clk.
  logic slot_end, cmp_enable, cmp_gate;

  assign slot_end   = &count[2:0];
  assign cmp_enable = (ramp_en && !(count[8] && slot_end))
                      || (count[8] && count[5] && count[3] && slot_end);

  always_latch
    if (!rst_n)    cmp_gate <= `CTRL_DELAY 1'b0;
    else if (!clk) cmp_gate <= `CTRL_DELAY cmp_enable;

  assign cmp_clk = clk & cmp_gate;

  // Synchroniser
  // Cleared in slot 39, after the clock of cycle 304 has returned the
  // comparator to "above", so the first two edges of a ramp see a clean 0.
  logic cmp_meta, cmp_sync, sync_clear_n;

  assign sync_clear_n = rst_n & ~clear;

  always_ff @(posedge cmp_clk or negedge sync_clear_n)
    if (!sync_clear_n) {cmp_sync, cmp_meta} <= `CTRL_DELAY 2'b00;
    else               {cmp_sync, cmp_meta} <= `CTRL_DELAY {cmp_meta, cmp};

  // Capture
  // A synchronised crossing seen at count n gates one pulse in the high phase
  // of cycle n + 1, and the count latches close on its falling edge, 2.5 ns
  // after the count last moved. Never close them earlier, because the six
  // ripple stages and the modulo-5 stage need most of that half period to
  // settle (127 passes through 126, 124, ... before 128). The latched count
  // is n + 1, three above the cycle of the comparator flip. Count 257 forces
  // the capture, so no crossing reads 255.
  logic       capture_enable, capture_gate, capture_clk, captured;
  logic [7:0] count_low, held;

  assign count_low = count[7:0];

  assign capture_enable = !captured && (cmp_sync || count == 9'd257);

  always_latch
    if (!rst_n)        capture_gate <= `CTRL_DELAY 1'b0;
    else if (!cmp_clk) capture_gate <= `CTRL_DELAY capture_enable;

  assign capture_clk = cmp_clk & capture_gate;

  always_ff @(posedge capture_clk or negedge sync_clear_n)
    if (!sync_clear_n) captured <= `CTRL_DELAY 1'b0;
    else               captured <= `CTRL_DELAY 1'b1;

  // Reset to 3, which reads as code 0, because hrst_b is low from reset until
  // cycle 0 and so the code latches are open then.
  always_latch
    if (!rst_n)           held <= `CTRL_DELAY 8'd3;
    else if (capture_clk) held <= `CTRL_DELAY count_low;

  // Code output, open in slot 33 while hrst_b is low
  always_latch
    if (!rst_n)       code <= `CTRL_DELAY 8'd0;
    else if (!hrst_b) code <= `CTRL_DELAY held - 8'd3;

endmodule
