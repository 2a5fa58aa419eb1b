`timescale 1ns / 1ps

// Count, sequencer and comparator clock of a bank of columns that convert
// together, one conversion every 320 clk cycles. A 9-bit count (three ripple
// stages, then a count of 8-cycle slots) is the timebase, and the phase
// registers are clocked from count bit 2, only in the slots where one of them
// changes. The columns read the count from a bus of Gray bits that a register
// of its own drives from the falling edge of clk, so that each line changes
// once a count, half a period away from the comparator decisions.

// Clock-to-output delay of every storage element, for simulation only.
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

module bank_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fgrst_req,
    output logic       cmp_clk,
    output logic       cmp_clk_n,
    output logic       pre_b,
    output logic       smp_b,
    output logic       hrst_b,
    output logic       rrst_b,
    output logic       ramp_en,
    output logic       rst,
    output logic       valid,
    output logic       arm,
    output logic       copy,
    output logic [7:0] bus,
    output logic [8:0] count,
    output logic       gate_window,
    output logic       clear
);

  // Count
  // Every count bit is stored inverted, so reset (Q = 0) loads count 319 and
  // the first clk edge after reset wraps to cycle 0 as in normal running.
  // Bits 0 to 2 ripple, each clocked by the rising output of the stage below.
  // Bits 3 to 5 count slots synchronously when bit 2 falls, with the phase
  // registers, so every count bit settles within four register stages of the
  // clk edge, inside the half period (six ripple stages with their clock
  // buffers do not fit).
  logic [5:0] count_n, low_n;
  logic [2:0] high;

  // A stage that clocks other registers does it through a kit buffer of its
  // own, which carries the stage's generated clock in the flow. A clock on
  // the register output would leak into the count logic, and it stops the
  // tree builder.
  for (genvar i = 0; i < 6; i++) begin : g_stage
    if (i <= 2 || i == 5) begin : g_clock
`ifdef SYNTHESIS
      sg13g2_buf_1 buffer (.A(count_n[i]), .X(low_n[i]));
`else
      assign low_n[i] = count_n[i];
`endif
    end else begin : g_data
      assign low_n[i] = count_n[i];
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count_n[0] <= `CTRL_DELAY 1'b0;
    else        count_n[0] <= `CTRL_DELAY ~count_n[0];

  for (genvar i = 1; i < 3; i++) begin : g_ripple
    always_ff @(posedge low_n[i-1] or negedge rst_n)
      if (!rst_n) count_n[i] <= `CTRL_DELAY 1'b0;
      else        count_n[i] <= `CTRL_DELAY ~count_n[i];
  end

  // Counting up in inverted bits is a decrement
  always_ff @(posedge low_n[2] or negedge rst_n)
    if (!rst_n) count_n[5:3] <= `CTRL_DELAY 3'd0;
    else        count_n[5:3] <= `CTRL_DELAY count_n[5:3] - 3'd1;

  // count / 64, modulo 5
  // Clocked with the slot count at the end of a slot whose bits 5 to 3 are
  // all high, which is the edge where bit 5 falls. The gate latch is
  // transparent while bit 2 is high, when bits 3 to 5 are stable.
  logic slot_edge, high_enable, high_gate, high_clk;

  assign slot_edge   = low_n[2];
  assign high_enable = &count[5:3];

  always_latch
    if (!rst_n)          high_gate <= `CTRL_DELAY 1'b0;
    else if (!slot_edge) high_gate <= `CTRL_DELAY high_enable;

  assign high_clk = slot_edge & high_gate;

  always_ff @(posedge high_clk or negedge rst_n)
    if (!rst_n)             high <= `CTRL_DELAY 3'd4;
    else if (high == 3'd4)  high <= `CTRL_DELAY 3'd0;
    else                    high <= `CTRL_DELAY high + 3'd1;

  assign count = {high, ~count_n};

  // Phase registers
  // Clocked when count bit 2 falls (cycles 0, 8, ..., 312). At that edge bits
  // 3 and up still hold the previous slot and ripple only afterwards, so the
  // registers decode the slot that is starting from the one that has ended.
  // The clock is gated off in the slots where no register changes. The gate
  // latch is transparent while bit 2 is high, when bits 3 and up are stable.
  logic       slot_clk, phase_enable, phase_gate, phase_clk;
  logic [5:0] slot, slot_next;
  logic       fg_seen;
  logic       blank_first, blank_second;

  assign slot_clk  = low_n[2];
  assign slot      = count[8:3];
  assign slot_next = (slot == 6'd39) ? 6'd0 : slot + 6'd1;

  always_comb
    case (slot_next)
      6'd0, 6'd1, 6'd2, 6'd12, 6'd32, 6'd33, 6'd34, 6'd35, 6'd37, 6'd39:
        phase_enable = 1'b1;
      default:
        phase_enable = 1'b0;
    endcase

  always_latch
    if (!rst_n)         phase_gate <= `CTRL_DELAY 1'b0;
    else if (!slot_clk) phase_gate <= `CTRL_DELAY phase_enable;

  assign phase_clk = slot_clk & phase_gate;

  // gate_window opens the comparator clock gate in slots 32 and 37 to 39.
  // arm lets the columns' capture latches follow the bus from slot 39, after
  // the clearing edge of cycle 304, to cycle 264. copy moves them to the code
  // latches in slot 32, once the bus has stopped at Gray(255), so that the
  // codes have settled long before VALID rises at cycle 264.
  always_ff @(posedge phase_clk or negedge rst_n)
    if (!rst_n) begin
      pre_b       <= `CTRL_DELAY 1'b0;
      hrst_b      <= `CTRL_DELAY 1'b0;
      rrst_b      <= `CTRL_DELAY 1'b0;
      smp_b       <= `CTRL_DELAY 1'b0;
      ramp_en     <= `CTRL_DELAY 1'b0;
      clear       <= `CTRL_DELAY 1'b0;
      arm         <= `CTRL_DELAY 1'b0;
      copy        <= `CTRL_DELAY 1'b0;
      gate_window <= `CTRL_DELAY 1'b1;
      valid       <= `CTRL_DELAY 1'b0;
      rst         <= `CTRL_DELAY 1'b0;
    end else begin
      pre_b       <= `CTRL_DELAY slot_next != 6'd1;
      hrst_b      <= `CTRL_DELAY slot_next != 6'd33;
      rrst_b      <= `CTRL_DELAY !(slot_next >= 6'd33 && slot_next <= 6'd38);
      smp_b       <= `CTRL_DELAY slot_next < 6'd35;
      ramp_en     <= `CTRL_DELAY slot_next <= 6'd32;
      clear       <= `CTRL_DELAY slot_next == 6'd39;
      arm         <= `CTRL_DELAY slot_next <= 6'd32 || slot_next == 6'd39;
      copy        <= `CTRL_DELAY slot_next == 6'd32;
      gate_window <= `CTRL_DELAY slot_next == 6'd32 || slot_next >= 6'd37;
      valid       <= `CTRL_DELAY slot_next == 6'd33
                                 && !(fg_seen || rst || blank_first || blank_second);
      if (slot_next == 6'd12 && (rst || fg_seen))
        rst       <= `CTRL_DELAY !rst;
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
  // transparent while clk is low, so count ripple never reaches cmp_clk, and
  // only in the slots of gate_window, because the enable changes nowhere else.
  logic slot_end, cmp_enable, cmp_gate;

  assign slot_end   = &count[2:0];
  assign cmp_enable = (ramp_en && !(count[8] && slot_end))
                      || (count[8] && count[5] && count[3] && slot_end);

  always_latch
    if (!rst_n)                    cmp_gate <= `CTRL_DELAY 1'b0;
    else if (!clk && gate_window)  cmp_gate <= `CTRL_DELAY cmp_enable;

  // cmp_clk_n stays a net of its own, so that a synchroniser clock built on
  // it is one NOR2 and not a second AND gate on cmp_clk.
  (* keep *) logic cmp_clk_inverted;

  assign cmp_clk_inverted = ~(clk & cmp_gate);
  assign cmp_clk_n        = cmp_clk_inverted;
  assign cmp_clk          = ~cmp_clk_inverted;

  // Count bus
  // The register counts in Gray code by itself, in step with the count:
  // cleared in slot 39, it shows Gray(n) from the falling edge before edge n,
  // so a comparator that decides at edge n and answers within the half period
  // reads n, and a later answer reads n + 1. Re-encoding the ripple count
  // instead would leave its top bits a few tenths of a nanosecond before the
  // falling edge at the slow corner. The bus stops at Gray(255), from the
  // falling edge before edge 255 until slot 39, so a column that crosses late
  // or never reads 255, and the copy in slot 32 sees a still bus.
  localparam logic [7:0] BUS_LAST = 8'b1000_0000;

  function automatic logic [7:0] gray_next(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    binary = binary + 8'd1;
    gray_next = binary ^ (binary >> 1);
  endfunction

  // clear changes about 2 ns after edges 312 and 0, too near the falling
  // edge, so it acts only at the falling edges of cycles 313 to 319, where
  // count bits 0 to 2 are not all 0 and clear has been stable for a cycle.
  // At the falling edge of cycle 312 the bus holds Gray(255) either way, and
  // at that of cycle 0 it counts on from Gray(0).
  logic bus_clear;

  assign bus_clear = clear & (count[2:0] != 3'd0);

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)                bus <= `CTRL_DELAY 8'd0;
    else if (bus_clear)        bus <= `CTRL_DELAY 8'd0;
    else if (bus != BUS_LAST)  bus <= `CTRL_DELAY gray_next(bus);

endmodule
