`timescale 1ns / 1ps

// Self-checking testbench of column_ctrl with a behavioural comparator.
module column_ctrl_tb;

  localparam real PERIOD = 5.0;
  localparam int  CYCLES = 320;

  int passed = 0;
  int failed = 0;
  int reset_unknowns = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 40) $display("FAIL at %0t ns: %s", $realtime, what);
    end
  endtask

  // Clock, edges at multiples of PERIOD
  logic clk = 1'b1;
  always #(PERIOD / 2) clk = ~clk;

  // Main instance
  logic       rst_n, cmp, fgrst_req;
  logic       cmp_clk, pre_b, smp_b, hrst_b, rrst_b, ramp_en, rst, valid;
  logic [7:0] code;

  column_ctrl dut (
      .clk, .rst_n, .cmp, .fgrst_req, .cmp_clk, .pre_b, .smp_b, .hrst_b,
      .rrst_b, .ramp_en, .rst, .code, .valid
  );

  // Cycle bookkeeping
  // t_zero is the rising edge of cycle 0 after the last reset, and abs_cycle
  // counts edges from there.
  real t_zero = 1.0e9;
  int  abs_cycle = -1;

  function automatic int cycle_at(real t);
    return int'($floor((t - t_zero) / PERIOD + 0.5));
  endfunction

  always @(posedge clk) abs_cycle = cycle_at($realtime);

  // Comparator model
  // Each conversion has its own crossing cycle (-1 for none). The model
  // decides at every cmp_clk edge and answers 1 ns later. With keep_stale
  // set, it ignores the clearing edge of cycle 304.
  int cross_of[0:511];
  bit keep_stale = 0;

  function automatic int crossing(int conversion);
    return (conversion >= 0 && conversion < 512) ? cross_of[conversion] : -1;
  endfunction

  int model_cycle, model_phase, model_cross;
  bit below;

  always @(posedge cmp_clk) begin
    model_cycle = cycle_at($realtime);
    model_phase = ((model_cycle % CYCLES) + CYCLES) % CYCLES;
    model_cross = crossing(model_cycle / CYCLES);
    if (model_phase <= 263) below = model_cross >= 0 && model_phase >= model_cross;
    else if (model_phase == 304 && !keep_stale) below = 0;
    else below = cmp;
    cmp <= #1.0 below;
  end

  `include "fg_reset_expected.svh"

  function automatic int code_expected(int conversion);
    int flip;
    flip = crossing(conversion);
    return (flip < 0 || flip > 255) ? 255 : flip;
  endfunction

  // Per-cycle checks, 2 ns after each rising edge and just before the next
  wire [15:0] outputs = {cmp_clk, pre_b, smp_b, hrst_b, rrst_b, ramp_en, rst, valid, code};
  int   cmp_edge_cycle = -1000, cmp_edges = 0;
  logic [7:0] code_before;

  always @(posedge cmp_clk) begin
    if (cycle_at($realtime) == cmp_edge_cycle) cmp_edges++;
    else cmp_edges = 1;
    cmp_edge_cycle = cycle_at($realtime);
    check(clk === 1'b1, "cmp_clk rose while clk low");
  end

  int  n, phase;
  bit  ramp_phase, pulse_expected, valid_now;

  always @(posedge clk) begin
    n = cycle_at($realtime);
    phase = ((n % CYCLES) + CYCLES) % CYCLES;
    if (rst_n === 1'b1 && n >= 0) begin
      #2.0;
      ramp_phase = phase <= 263;
      check(pre_b   === !(phase >= 8 && phase <= 15), $sformatf("pre_b in cycle %0d", phase));
      check(smp_b   === !(phase >= 280), $sformatf("smp_b in cycle %0d", phase));
      check(hrst_b  === !(phase >= 264 && phase <= 271), $sformatf("hrst_b in cycle %0d", phase));
      check(rrst_b  === !(phase >= 264 && phase <= 311), $sformatf("rrst_b in cycle %0d", phase));
      check(ramp_en === ramp_phase, $sformatf("ramp_en in cycle %0d", phase));
      check(rst === rst_expected(n), $sformatf("rst in cycle %0d (abs %0d)", phase, n));

      valid_now = phase >= 264 && phase <= 271 && valid_expected(n - (phase - 264));
      check(valid === valid_now, $sformatf("valid in cycle %0d (abs %0d), got %b", phase, n, valid));

      if (phase == 264)
        check(code === code_expected(n / CYCLES),
              $sformatf("code %0d for crossing %0d, expected %0d", code,
                        crossing(n / CYCLES), code_expected(n / CYCLES)));
      else if (phase != 0)
        check(code === code_before, $sformatf("code moved in cycle %0d", phase));
      code_before = code;

      #2.85;
      pulse_expected = ramp_phase || phase == 304;
      check((cmp_edge_cycle == n ? cmp_edges : 0) == int'(pulse_expected),
            $sformatf("cmp_clk edges in cycle %0d", phase));
      check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));
    end
  end

  // Clock activity per conversion
  // cmp_clk keeps its 265 edges after the capture. Inside, the synchroniser
  // clock stops after the capture cycle (crossing + 2, or 257 without one),
  // the capture pulses once, and the phase registers are clocked in 10 slots.
  // Each edge is counted in the conversion of the nearest clk edge.
  int cmp_clk_count[0:511], sync_clk_count[0:511], capture_count[0:511], phase_clk_count[0:511];

  function automatic int capture_cycle(int conversion);
    int flip;
    flip = crossing(conversion);
    return (flip < 0 || flip > 255) ? 257 : flip + 2;
  endfunction

  function automatic int conversion_at(real t);
    int cycle;
    cycle = cycle_at(t);
    return (cycle < 0) ? 511 : cycle / CYCLES;
  endfunction

  task automatic clear_clock_counts();
    foreach (cmp_clk_count[i]) begin
      cmp_clk_count[i]   = 0;
      sync_clk_count[i]  = 0;
      capture_count[i]   = 0;
      phase_clk_count[i] = 0;
    end
  endtask

  always @(posedge cmp_clk)         cmp_clk_count[conversion_at($realtime)]++;
  always @(posedge dut.sync_clk)    sync_clk_count[conversion_at($realtime)]++;
  always @(posedge dut.capture_clk) capture_count[conversion_at($realtime)]++;
  always @(posedge dut.control.phase_clk)   phase_clk_count[conversion_at($realtime)]++;

  int counted;
  initial clear_clock_counts();

  always @(posedge clk) begin
    n = cycle_at($realtime);
    if (rst_n === 1'b1 && n >= CYCLES && ((n % CYCLES) + CYCLES) % CYCLES == 1) begin
      counted = n / CYCLES - 1;
      check(cmp_clk_count[counted] == 265,
            $sformatf("%0d cmp_clk edges in conversion %0d", cmp_clk_count[counted], counted));
      check(sync_clk_count[counted] == capture_cycle(counted) + 1,
            $sformatf("%0d sync_clk edges in conversion %0d, crossing %0d",
                      sync_clk_count[counted], counted, crossing(counted)));
      check(capture_count[counted] == 1,
            $sformatf("%0d capture pulses in conversion %0d", capture_count[counted], counted));
      check(phase_clk_count[counted] == 10,
            $sformatf("%0d phase clock edges in conversion %0d", phase_clk_count[counted], counted));
    end
  end

  // Phase outputs change exactly twice a conversion
  int toggles[5];
  always @(pre_b)   toggles[0]++;
  always @(smp_b)   toggles[1]++;
  always @(hrst_b)  toggles[2]++;
  always @(rrst_b)  toggles[3]++;
  always @(ramp_en) toggles[4]++;

  // rst pulse width
  real rst_rise_time;
  always @(posedge rst) begin
    rst_rise_time = $realtime;
    check(((cycle_at($realtime) % CYCLES) + CYCLES) % CYCLES == 96, "rst rose outside cycle 96");
  end
  always @(negedge rst)
    if (rst_n === 1'b1)
      check(cycle_at($realtime) - cycle_at(rst_rise_time) == CYCLES,
            $sformatf("rst high for %0d cycles", cycle_at($realtime) - cycle_at(rst_rise_time)));

  // Stimulus helpers
  task automatic wait_cycle(int n);
    wait (abs_cycle >= n);
    @(negedge clk);
  endtask

  task automatic request_at(int n, int width);
    wait (abs_cycle >= n);
    #3.0;
    expect_request(abs_cycle);
    fgrst_req = 1'b1;
    #(width * PERIOD);
    fgrst_req = 1'b0;
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #3.5;
    t_zero = $realtime + 1.5;
    rst_n = 1'b1;
    clear_clock_counts();
    req_seen.delete();
    req_rise.delete();
  endtask

  // Reset instance: inputs unknown or 0 while rst_n is low from time 0
  logic       clk_r, rst_n_r, cmp_r, fgrst_r;
  logic       cmp_clk_r, pre_b_r, smp_b_r, hrst_b_r, rrst_b_r, ramp_en_r, rst_r, valid_r;
  logic [7:0] code_r;

  column_ctrl dut_reset (
      .clk(clk_r), .rst_n(rst_n_r), .cmp(cmp_r), .fgrst_req(fgrst_r),
      .cmp_clk(cmp_clk_r), .pre_b(pre_b_r), .smp_b(smp_b_r), .hrst_b(hrst_b_r),
      .rrst_b(rrst_b_r), .ramp_en(ramp_en_r), .rst(rst_r), .code(code_r),
      .valid(valid_r)
  );

  wire [15:0] outputs_r = {cmp_clk_r, pre_b_r, smp_b_r, hrst_b_r, rrst_b_r,
                           ramp_en_r, rst_r, valid_r, code_r};

  initial begin
    rst_n_r = 1'b0;
    clk_r   = 1'bx;
    cmp_r   = 1'bx;
    fgrst_r = 1'bx;
    #20.0;
    clk_r = 1'b0;
    fork
      forever #(PERIOD / 2) clk_r = ~clk_r;
    join_none
    #30.0;
    cmp_r   = 1'b0;
    fgrst_r = 1'b0;
    #1.2;
    rst_n_r = 1'b1;
  end

  // Outputs ever unknown, counted once each
  logic [15:0] unknown_seen = '0;

  initial begin
    #1.0;
    repeat (2 * CYCLES * 10 + 200) begin
      for (int i = 0; i < 16; i++)
        if ($isunknown(outputs_r[i])) unknown_seen[i] = 1'b1;
      check(!$isunknown(outputs_r), $sformatf("reset test output unknown: %b", outputs_r));
      #0.5;
    end
    reset_unknowns = $countones(unknown_seen);
  end

  // Main sequence
  int conversion;
  initial begin
    foreach (cross_of[i]) cross_of[i] = -1;
    cmp       = 1'b0;
    fgrst_req = 1'b0;
    reset_dut();

    // Codes, including a stale "below" carried into the next ramp
    cross_of[1] = 0;
    cross_of[2] = 1;
    cross_of[3] = 127;
    cross_of[4] = 128;
    cross_of[5] = 254;
    cross_of[6] = 255;
    cross_of[7] = -1;
    cross_of[8] = 2;
    cross_of[9] = 3;
    cross_of[10] = 256;
    cross_of[11] = 63;
    cross_of[12] = 64;
    cross_of[13] = 191;
    cross_of[14] = 100;
    cross_of[15] = 0;
    cross_of[16] = 190;
    cross_of[17] = 200;
    wait_cycle(16 * CYCLES);
    keep_stale = 1;
    wait_cycle(18 * CYCLES);
    keep_stale = 0;
    foreach (toggles[i]) toggles[i] = 0;
    wait_cycle(19 * CYCLES);
    check(toggles[0] == 2 && toggles[1] == 2 && toggles[2] == 2 && toggles[3] == 2
          && toggles[4] == 2, $sformatf("phase toggles %0d %0d %0d %0d %0d", toggles[0], toggles[1], toggles[2], toggles[3], toggles[4]));

    // Floating-gate reset requested in every 8-cycle slot, one at a time
    conversion = 20;
    for (int slot = 0; slot < 40; slot++) begin
      cross_of[conversion] = 190;
      cross_of[conversion + 1] = 60;
      cross_of[conversion + 2] = 250;
      cross_of[conversion + 3] = 5;
      cross_of[conversion + 4] = 128;
      cross_of[conversion + 5] = 17;
      request_at(conversion * CYCLES + slot * 8 + slot % 8, 2);
      conversion += 5;
    end

    // A long level, and a second request while rst is high
    request_at(conversion * CYCLES + 33, 200);
    request_at(req_rise[$] + 100, 2);
    conversion += 6;
    wait_cycle(conversion * CYCLES);

    // Reset in mid conversion, then one more code
    wait_cycle(conversion * CYCLES + 150);
    reset_dut();
    foreach (cross_of[i]) cross_of[i] = -1;
    cross_of[1] = 42;
    wait_cycle(2 * CYCLES + 10);

    $display("failures = %0d", failed);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "column_ctrl testbench failed");
    $finish;
  end

endmodule
