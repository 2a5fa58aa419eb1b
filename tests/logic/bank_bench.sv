`timescale 1ns / 1ps

// Self-checking testbench of a bank of N column captures around the column
// model, with the comparator answers of a near and a far column also driven
// from the testbench at chosen times.
module bank_bench;

  localparam real PERIOD = 5.0;
  localparam int  CYCLES = 320;
  localparam int  FRAMES = 400;
  localparam int  N      = 64;
  localparam int  NEAR   = 0;
  localparam int  FAR    = N - 1;

  // An answer up to EARLY after its edge must read that edge's count, one
  // from LATE on the next count, and one in between either of the two
  localparam real EARLY = 2.5;
  localparam real LATE  = 3.5;

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL at %0t ns: %s", $realtime, what);
    end
  endtask

  // Clock, edges at multiples of PERIOD
  logic clk = 1'b1;
  always #(PERIOD / 2) clk = ~clk;

  // Bank
  logic           rst_n, fgrst_req;
  logic [N-1:0]   cmp, column_clk, model_cmp, forced, forced_cmp;
  logic           pre_b, smp_b, hrst_b, rrst_b, ramp_en, rst, valid;
  logic [8*N-1:0] code;

  bank #(.N(N)) dut (
      .clk, .rst_n, .fgrst_req, .cmp, .cmp_clk(column_clk), .pre_b, .smp_b, .hrst_b,
      .rrst_b, .ramp_en, .rst, .valid, .code
  );

  wire [8*N+N+6:0] outputs = {column_clk, pre_b, smp_b, hrst_b, rrst_b, ramp_en, rst, valid, code};

  // Cycle bookkeeping
  // t_zero is the rising edge of cycle 0 after the last reset. Frame f is
  // cycles 320 f to 320 f + 319, and its code, copied in cycle 256 and
  // checked at cycle 264, is the crossing of its own ramp (cycles 0 to 263).
  real t_zero = 1.0e9;
  int  abs_cycle = -1;

  function automatic int cycle_at(real t);
    return int'($floor((t - t_zero) / PERIOD + 0.5));
  endfunction

  function automatic int phase_of(int cycle);
    return ((cycle % CYCLES) + CYCLES) % CYCLES;
  endfunction

  always @(posedge clk) abs_cycle = cycle_at($realtime);

  // Stimulus plan, by frame
  // aim_edge and aim_delay place the answer of the near and far columns at
  // aim_delay after edge aim_edge (-1 for none, -2 to leave them to the
  // model). Every other column runs on the model at a pH of its own.
  int  aim_edge[0:FRAMES-1];
  real aim_delay[0:FRAMES-1];
  real ph[0:N-1];
  real no_offset = 0.0;

  task automatic clear_plan();
    foreach (aim_edge[i]) begin
      aim_edge[i]  = -2;
      aim_delay[i] = 1.0;
    end
  endtask

  function automatic real ph_of(int column, int frame);
    real spread;
    spread = (column * 0.618 + frame * 0.377) - $floor(column * 0.618 + frame * 0.377);
    return 6.4 + 1.2 * spread;
  endfunction

  // The model's pH is set from cycle 2 of the frame before, so that it holds
  // through the whole integration of the frame's sample. The choice between
  // model and testbench changes in slot 39, when both answers are low.
  int plan_cycle, plan_frame;

  always @(posedge clk) begin
    plan_cycle = cycle_at($realtime);
    if (rst_n === 1'b1 && plan_cycle >= 0) begin
      plan_frame = plan_cycle / CYCLES + 1;
      if (phase_of(plan_cycle) == 2 && plan_frame < FRAMES)
        for (int c = 0; c < N; c++) ph[c] = ph_of(c, plan_frame);
      if (phase_of(plan_cycle) == 312 && plan_frame < FRAMES) begin
        forced[NEAR] = aim_edge[plan_frame] != -2;
        forced[FAR]  = aim_edge[plan_frame] != -2;
      end
    end
  end

  // Columns
  // The testbench's comparator decides at the column's own clock, like the
  // model: "below" at the aimed edge, and "above" again at the clearing edge
  // of cycle 304.
  for (genvar c = 0; c < N; c++) begin : g_column
    real n1, vs, vr;
    int  edge_cycle, edge_frame;

    column_analog analog (
        .pre_b, .smp_b, .hrst_b, .rrst_b, .ramp_en, .rst, .cmp_clk(column_clk[c]), .ph(ph[c]),
        .fg_offset(no_offset), .cmp_offset(no_offset), .cmp(model_cmp[c]), .n1, .vs, .vr
    );

    assign cmp[c] = forced[c] ? forced_cmp[c] : model_cmp[c];

    initial forced_cmp[c] = 1'b0;

    always @(posedge column_clk[c]) begin
      edge_cycle = cycle_at($realtime);
      edge_frame = edge_cycle / CYCLES;
      if (phase_of(edge_cycle) == 304) forced_cmp[c] <= #1.0 1'b0;
      else if (edge_cycle >= 0 && edge_frame < FRAMES && phase_of(edge_cycle) <= 263
               && phase_of(edge_cycle) == aim_edge[edge_frame])
        forced_cmp[c] <= #(aim_delay[edge_frame]) 1'b1;
    end
  end

  // What each column did in the frame
  // crossing is the edge whose answer was "below" (-1 for none), answer its
  // delay after that edge, and clock_edges the column's comparator clocks.
  int  crossing[0:N-1], clock_edges[0:N-1], last_clock[0:N-1];
  real answer[0:N-1];

  task automatic clear_record();
    for (int c = 0; c < N; c++) begin
      crossing[c]    = -1;
      answer[c]      = 0.0;
      clock_edges[c] = 0;
      last_clock[c]  = -1000;
    end
  endtask

  for (genvar c = 0; c < N; c++) begin : g_watch
    int  rise_cycle;
    real rise_delay;

    always @(posedge column_clk[c]) begin
      last_clock[c] = cycle_at($realtime);
      clock_edges[c]++;
    end

    always @(posedge cmp[c]) begin
      rise_cycle = int'($floor(($realtime - t_zero) / PERIOD));
      rise_delay = $realtime - (t_zero + rise_cycle * PERIOD);
      if (rst_n === 1'b1 && rise_cycle >= 0) begin
        check(last_clock[c] == rise_cycle,
              $sformatf("column %0d answered in cycle %0d without its clock", c, rise_cycle));
        if (phase_of(rise_cycle) <= 263 && crossing[c] < 0) begin
          crossing[c] = phase_of(rise_cycle);
          answer[c]   = rise_delay;
        end
      end
    end
  end

  // Expected codes at cycle 264
  function automatic int count_read(int edge_count);
    return (edge_count > 255) ? 255 : edge_count;
  endfunction

  task automatic check_code(input int frame, input int c);
    int read, early, late;
    read  = int'(code[8*c +: 8]);
    early = count_read(crossing[c]);
    late  = count_read(crossing[c] + 1);
    if (crossing[c] < 0)
      check(read == 255, $sformatf("frame %0d column %0d: code %0d without a crossing", frame, c, read));
    else if (answer[c] <= EARLY)
      check(read == early, $sformatf("frame %0d column %0d: code %0d, answer %.2f ns after edge %0d",
                                     frame, c, read, answer[c], crossing[c]));
    else if (answer[c] >= LATE)
      check(read == late, $sformatf("frame %0d column %0d: code %0d, answer %.2f ns after edge %0d",
                                    frame, c, read, answer[c], crossing[c]));
    else
      check(read == early || read == late,
            $sformatf("frame %0d column %0d: code %0d, answer %.2f ns after edge %0d",
                      frame, c, read, answer[c], crossing[c]));
  endtask

  `include "fg_reset_expected.svh"

  // Per-cycle checks, 2 ns after each rising edge
  int             n, phase, frame;
  bit             valid_now;
  logic [8*N-1:0] code_before;

  always @(posedge clk) begin
    n = cycle_at($realtime);
    phase = phase_of(n);
    frame = n / CYCLES;
    if (rst_n === 1'b1 && n >= 0 && n < FRAMES * CYCLES) begin
      #2.0;
      check(pre_b   === !(phase >= 8 && phase <= 15), $sformatf("pre_b in cycle %0d", phase));
      check(smp_b   === !(phase >= 280), $sformatf("smp_b in cycle %0d", phase));
      check(hrst_b  === !(phase >= 264 && phase <= 271), $sformatf("hrst_b in cycle %0d", phase));
      check(rrst_b  === !(phase >= 264 && phase <= 311), $sformatf("rrst_b in cycle %0d", phase));
      check(ramp_en === (phase <= 263), $sformatf("ramp_en in cycle %0d", phase));
      check(rst === rst_expected(n), $sformatf("rst in cycle %0d (abs %0d)", phase, n));

      valid_now = phase >= 264 && phase <= 271 && valid_expected(n - (phase - 264));
      check(valid === valid_now, $sformatf("valid in cycle %0d (abs %0d), got %b", phase, n, valid));

      if (phase == 264 && frame >= 1) begin
        for (int c = 0; c < N; c++) check_code(frame, c);
        check(aim_edge[frame] == -2 || (forced[NEAR] && forced[FAR]),
              $sformatf("frame %0d: near and far columns not on the testbench", frame));
      end else if (phase != 256 && n > 0)
        check(code === code_before, $sformatf("code moved in cycle %0d", phase));
      code_before = code;

      check(!$isunknown(outputs), $sformatf("unknown output in cycle %0d", phase));
    end
  end

  // Comparator clocks a frame: edges 0 to the crossing, or to 263 without
  // one, then edge 304; counted in slot 39, after the last of them
  int counted;

  always @(posedge clk) begin
    n = cycle_at($realtime);
    if (rst_n === 1'b1 && n >= 0 && n < FRAMES * CYCLES && phase_of(n) == 312) begin
      #0.5;
      counted = n / CYCLES;
      for (int c = 0; c < N; c++)
        check(clock_edges[c] == ((crossing[c] < 0) ? 264 : crossing[c] + 1) + 1,
              $sformatf("frame %0d column %0d: %0d comparator clocks, crossing %0d", counted, c,
                        clock_edges[c], crossing[c]));
      clear_record();
    end
  end

  // rst pulse width and rise cycle
  real rst_rise_time;

  always @(posedge rst) begin
    rst_rise_time = $realtime;
    check(phase_of(cycle_at($realtime)) == 96, "rst rose outside cycle 96");
  end

  always @(negedge rst)
    if (rst_n === 1'b1)
      check(cycle_at($realtime) - cycle_at(rst_rise_time) == CYCLES,
            $sformatf("rst high for %0d cycles", cycle_at($realtime) - cycle_at(rst_rise_time)));

  // Stimulus helpers
  task automatic wait_cycle(int cycle);
    wait (abs_cycle >= cycle);
    @(negedge clk);
  endtask

  task automatic request_at(int cycle, int width);
    wait (abs_cycle >= cycle);
    #3.0;
    expect_request(abs_cycle);
    fgrst_req = 1'b1;
    #(width * PERIOD);
    fgrst_req = 1'b0;
  endtask

  task automatic reset_bank();
    rst_n = 1'b0;
    forced = '0;
    repeat (4) @(posedge clk);
    #3.5;
    t_zero = $realtime + 1.5;
    clear_record();
    req_seen.delete();
    req_rise.delete();
    rst_n = 1'b1;
  endtask

  // Reset instance: clock, request and answers unknown while rst_n is low
  // from time 0, then a floating-gate reset, all watched for unknown outputs
  logic       clk_r, rst_n_r, fgrst_r;
  logic [1:0] cmp_r, column_clk_r;
  logic       pre_b_r, smp_b_r, hrst_b_r, rrst_b_r, ramp_en_r, rst_r, valid_r;
  logic [15:0] code_r;

  bank #(.N(2)) reset_bank_instance (
      .clk(clk_r), .rst_n(rst_n_r), .fgrst_req(fgrst_r), .cmp(cmp_r), .cmp_clk(column_clk_r),
      .pre_b(pre_b_r), .smp_b(smp_b_r), .hrst_b(hrst_b_r), .rrst_b(rrst_b_r),
      .ramp_en(ramp_en_r), .rst(rst_r), .valid(valid_r), .code(code_r)
  );

  wire [24:0] outputs_r = {column_clk_r, pre_b_r, smp_b_r, hrst_b_r, rrst_b_r, ramp_en_r, rst_r,
                           valid_r, code_r};

  // The reset instance's comparators answer "below" at the first edge of a
  // ramp and "above" at the clearing edge
  always @(posedge column_clk_r[0])
    if (ramp_en_r === 1'b1 && rrst_b_r === 1'b1) cmp_r <= #1.0 2'b11;
    else cmp_r <= #1.0 2'b00;

  initial begin
    #0.1;
    rst_n_r = 1'b0;
    clk_r   = 1'bx;
    fgrst_r = 1'bx;
    cmp_r   = 2'bxx;
    #20.0;
    clk_r = 1'b0;
    fork
      forever #(PERIOD / 2) clk_r = ~clk_r;
    join_none
    #30.0;
    fgrst_r = 1'b0;
    cmp_r   = 2'b00;
    #1.2;
    rst_n_r = 1'b1;
    repeat (700) @(posedge clk_r);
    fgrst_r = 1'b1;
    repeat (2) @(posedge clk_r);
    fgrst_r = 1'b0;
  end

  // Outputs ever unknown from 1 ns on, counted once each
  logic [24:0] unknown_seen = '0;

  initial begin
    #1.0;
    repeat (2 * CYCLES * 8 * 4) begin
      for (int i = 0; i < 25; i++)
        if ($isunknown(outputs_r[i])) unknown_seen[i] = 1'b1;
      #0.5;
    end
    reset_unknowns = $countones(unknown_seen);
  end

  // Main sequence
  int  start;
  real sweep[$] = '{0.3, 0.6, 1.0, 2.0, 2.4, 2.5, 2.6, 2.7, 2.75, 2.8, 2.9, 3.0, 3.3, 3.6, 4.0};
  int  swept[$] = '{63, 127, 255};
  int  edges[$] = '{0, 0, 0, 1, 254, 254, 255, 255, 263, -1, 100, -1};
  real delays[$] = '{0.3, 1.0, 3.0, 1.0, 1.0, 3.0, 1.0, 3.0, 3.0, 1.0, 1.0, 1.0};

  initial begin
    fgrst_req  = 1'b0;
    forced_cmp = '0;
    forced     = '0;
    foreach (ph[c]) ph[c] = ph_of(c, 0);
    clear_plan();
    reset_bank();

    // Answers swept across the falling edge at counts 63/64, 127/128 and 255
    start = 1;
    foreach (swept[i])
      foreach (sweep[j]) begin
        aim_edge[start]  = swept[i];
        aim_delay[start] = sweep[j];
        start++;
      end

    // Crossings at 0, 255 and after, and none at all
    foreach (edges[i]) begin
      aim_edge[start]  = edges[i];
      aim_delay[start] = delays[i];
      start++;
    end
    start += 4;
    wait_cycle(start * CYCLES);

    // Floating-gate reset requested in every 8-cycle slot, one at a time
    for (int slot = 0; slot < 40; slot++) begin
      request_at(start * CYCLES + slot * 8 + slot % 8, 2);
      start += 5;
    end

    // A long level, and a second request while rst is high
    request_at(start * CYCLES + 33, 200);
    request_at(req_rise[$] + 100, 2);
    start += 6;
    wait_cycle(start * CYCLES);

    // Reset in mid conversion, then a few more codes
    wait_cycle(start * CYCLES + 150);
    clear_plan();
    aim_edge[2]  = 42;
    aim_delay[2] = 2.7;
    reset_bank();
    wait_cycle(4 * CYCLES + 10);

    $display("bank_bench summary: checks = %0d failures = %0d reset_unknowns = %0d",
             checks, failures, reset_unknowns);
    $finish;
  end

  // Activity of bank_ctrl over one conversion for its power figure, from a
  // frame of the model's own codes, when +power_vcd=FILE is given; the run
  // then ends after that conversion with no summary
  string vcd_file;
  int    vcd_frame;

  initial
    if ($value$plusargs("power_vcd=%s", vcd_file)) begin
      if (!$value$plusargs("power_frame=%d", vcd_frame)) vcd_frame = 60;
      wait (abs_cycle >= vcd_frame * CYCLES - 1);
      @(negedge clk);
      $dumpfile(vcd_file);
      $dumpvars(0, dut.control);
      #(CYCLES * PERIOD);
      $dumpflush;
      $finish;
    end

  // An overrun ends the run with no summary
  initial begin
    #(FRAMES * CYCLES * PERIOD);
    $fatal(1, "bank_bench overran");
  end

endmodule
