`timescale 1ns / 1ps

// Real-number model of the column's analog part, driven by column_ctrl's
// phases. It is event-driven: between two edges every node is linear in time,
// so each phase edge and each comparator clock evaluates the nodes in closed
// form from the last one, with no time step.
//
// Defaults are tt_1p20V_27C figures. I_RESET is the pixel current of the
// pixel_replica bench (extracted). C0 + C_HOLD and SLOPE_N make the model
// repeat the 375 mV step and 152 mV/pH of the sense bench (extracted core),
// with C0 about twice C_HOLD as drawn. The follower and the ramp come from
// the comparator bench's ramp levels at codes 10 and 245 (follower extracted,
// ramp and comparator schematic), and CMP_DELAY is its slowest decision.
// The switch steps are the model bench's switch_steps run at tt (integrator
// extracted), taken from VDD for P0 and P1 because the model clamps N0 and
// N1 there while they are on. The floating gate's leak is off by default.
module column_analog #(
`include "column_parameters.svh"
) (
    input  logic pre_b,
    input  logic smp_b,
    input  logic hrst_b,
    input  logic rrst_b,
    input  logic ramp_en,
    input  logic rst,
    input  logic cmp_clk,
    input  real  ph,
    input  real  fg_offset,
    input  real  cmp_offset,
    output logic cmp,
    output real  n1,
    output real  vs,
    output real  vr
);

  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;
  localparam real KELVIN           = TEMP_C + 273.15;
  localparam real THERMAL_VOLTAGE  = BOLTZMANN_OVER_Q * KELVIN;
  localparam real SURFACE_SLOPE    = NERNST * KELVIN / 300.15;

  // Window of one integration, from the end of precharge to S0 opening
  localparam real WINDOW = 304.0 * CLK_PERIOD;

  // What the switch edges of one frame leave on a sample: P0 and P1 share
  // their steps as S0 closes, then S0 takes its charge back and adds its
  // opening step on N1 alone.
  localparam real PEDESTAL = (C0 * P0_STEP + C_HOLD * P1_STEP) / (C0 + C_HOLD)
                             + S0_CLOSE_STEP + S0_OPEN_STEP;

  function automatic real follower(input real level);
    follower = FOLLOWER_GAIN * level - FOLLOWER_OFFSET;
  endfunction

  function automatic real floor_at_zero(input real level);
    floor_at_zero = (level > 0.0) ? level : 0.0;
  endfunction

  // Pixel
  // While rst is high the gate sits at its reset point, so the pH and the
  // offset input are ignored. After release the reset point stands for
  // PH_RESET.
  function automatic real fg_shift(input real ph_now, input real offset);
    fg_shift = -COUPLING * SURFACE_SLOPE * (ph_now - PH_RESET) + offset;
  endfunction

  function automatic real pixel_current(input real shift);
    pixel_current = I_RESET * $exp(shift / (SLOPE_N * THERMAL_VOLTAGE));
  endfunction

  // Steady-state levels, for checking a simulation against the equations;
  // exact with DRAIN_SLOPE at 0
  function automatic real expected_n1(input real ph_now, input real offset);
    expected_n1 = floor_at_zero(VDD + PEDESTAL
                                - pixel_current(fg_shift(ph_now, offset)) * WINDOW / (C0 + C_HOLD));
  endfunction

  // pH whose steady sample is n1_target, for placing a crossing
  function automatic real ph_for_n1(input real n1_target, input real offset);
    real shift;
    shift = SLOPE_N * THERMAL_VOLTAGE
            * $ln((VDD + PEDESTAL - n1_target) * (C0 + C_HOLD) / (I_RESET * WINDOW));
    ph_for_n1 = PH_RESET - (shift - offset) / (COUPLING * SURFACE_SLOPE);
  endfunction

  // Code of a held N1: the first comparator clock after the ramp has passed
  // the signal, counted from the clock that releases the ramp.
  function automatic int expected_code(input real n1_held, input real offset);
    real counts;
    counts = (RAMP_START - n1_held - (CMP_OFFSET + offset) / FOLLOWER_GAIN)
             / (RAMP_SLOPE * CLK_PERIOD);
    if (counts < 0.0) expected_code = 0;
    else if (counts >= 255.0) expected_code = 255;
    else expected_code = $rtoi($floor(counts)) + 1;
  endfunction

  // Floating-gate leak
  // C_FG dv/dt = FG_CURRENT - FG_CONDUCTANCE v, with v the gate's level against its
  // released one (the pH shift plus what leaked since the release). The pH holds
  // between two events, so the leaked part relaxes exponentially towards
  // FG_CURRENT / FG_CONDUCTANCE - shift, or ramps where there is no conductance.
  function automatic real leaked_after(input real leaked, input real shift, input real elapsed);
    real rate, settled;
    if (FG_CONDUCTANCE != 0.0) begin
      rate    = FG_CONDUCTANCE / C_FG;
      settled = FG_CURRENT / FG_CONDUCTANCE - shift;
      leaked_after = settled + (leaked - settled) * $exp(-rate * elapsed);
    end else leaked_after = leaked + FG_CURRENT * elapsed / C_FG;
  endfunction

  // Node state and the switch settings in force since t_last
  real  n0_node = VDD, n1_node = VDD, ramp_node = VDD;
  real  current = I_RESET;
  real  t_last = 0.0;
  real  shift = 0.0, leaked = 0.0;
  logic precharging = 1'b0, sharing = 1'b0, holding_reset = 1'b0;
  logic ramp_reset = 1'b1, ramp_running = 1'b0, fg_resetting = 1'b1;

  // Discharge of N0 on capacitance c over elapsed seconds. The pixel current is
  // current * (1 + DRAIN_SLOPE * (n0 - VDD)), so that factor decays exponentially.
  function automatic real discharged(input real n0, input real c, input real elapsed);
    real factor;
    if (DRAIN_SLOPE == 0.0) discharged = n0 - current * elapsed / c;
    else begin
      factor = 1.0 + DRAIN_SLOPE * (n0 - VDD);
      discharged = VDD + (factor * $exp(-DRAIN_SLOPE * current * elapsed / c) - 1.0) / DRAIN_SLOPE;
    end
    discharged = floor_at_zero(discharged);
  endfunction

  task automatic advance();
    real now, elapsed;
    now     = $realtime * 1.0e-9;
    elapsed = now - t_last;
    t_last  = now;
    if (elapsed > 0.0) begin
      if (sharing) begin
        if (precharging || holding_reset) n0_node = VDD;
        else n0_node = discharged(n0_node, C0 + C_HOLD, elapsed);
        n1_node = n0_node;
      end else begin
        if (precharging) n0_node = VDD;
        else n0_node = discharged(n0_node, C0, elapsed);
        if (holding_reset) n1_node = VDD;
      end

      if (ramp_reset) ramp_node = VDD;
      else if (ramp_running) ramp_node = floor_at_zero(ramp_node - RAMP_SLOPE * elapsed);

      // The pixel current is held over each interval and follows the leak at its end,
      // which is exact enough because the gate moves microvolts in a conversion.
      if (!fg_resetting) begin
        leaked  = leaked_after(leaked, shift, elapsed);
        current = pixel_current(shift + leaked);
      end
    end
  endtask

  task automatic refresh_outputs();
    n1 = n1_node;
    vs = floor_at_zero(follower(n1_node));
    vr = floor_at_zero(follower(ramp_node));
  endtask

  // Switch charge
  // A step on N0 or N1 spreads over both while S0 is closed.
  task automatic step_n0(input real step);
    if (sharing) begin
      n0_node += step * C0 / (C0 + C_HOLD);
      n1_node = n0_node;
    end else n0_node += step;
  endtask

  task automatic step_n1(input real step);
    if (sharing) begin
      n1_node += step * C_HOLD / (C0 + C_HOLD);
      n0_node = n1_node;
    end else n1_node += step;
  endtask

  // Phase edges
  // Every switch is on only for a definite low (PMOS) or high (enable), so
  // unknown phases before the logic's reset leave the nodes alone.
  always @(pre_b or smp_b or hrst_b or rrst_b or ramp_en or rst or ph or fg_offset) begin
    advance();

    if (precharging && pre_b !== 1'b0) step_n0(P0_STEP);
    if (holding_reset && hrst_b !== 1'b0) step_n1(P1_STEP);
    if (smp_b === 1'b0 && !sharing) begin
      n0_node = (C0 * n0_node + C_HOLD * n1_node) / (C0 + C_HOLD) + S0_CLOSE_STEP;
      n1_node = n0_node;
    end
    if (sharing && smp_b !== 1'b0) n1_node += S0_OPEN_STEP;
    precharging   = pre_b === 1'b0;
    sharing       = smp_b === 1'b0;
    holding_reset = hrst_b === 1'b0;
    if (precharging) n0_node = VDD;
    if (holding_reset) n1_node = VDD;
    if (sharing && (precharging || holding_reset)) begin
      n0_node = VDD;
      n1_node = VDD;
    end

    if (rrst_b === 1'b0) ramp_node = VDD;
    else if (ramp_reset) ramp_node = RAMP_START;
    ramp_reset   = rrst_b === 1'b0;
    ramp_running = ramp_en === 1'b1;

    fg_resetting = rst === 1'b1;
    shift = fg_resetting ? 0.0 : fg_shift(ph, fg_offset);
    if (fg_resetting) leaked = 0.0;
    current = pixel_current(shift + leaked);
    refresh_outputs();
  end

  // Comparator
  // Decides at each rising cmp_clk and answers after a delay that follows the
  // input level and grows with ln(1/overdrive), so a small overdrive answers
  // late. A decision slower than the clock's high phase is lost, because the
  // StrongARM resets when the clock falls and the output latch keeps its old
  // state. The latch starts low.
  real  level, delay, overdrive;
  logic below;

  initial cmp = 1'b0;

  always @(posedge cmp_clk) begin
    advance();
    refresh_outputs();
    overdrive = vs + CMP_OFFSET + cmp_offset - vr;
    below = overdrive > 0.0;
    if (overdrive < 0.0) overdrive = -overdrive;
    if (overdrive < 1.0e-7) overdrive = 1.0e-7;
    level = 0.5 * (vs + vr);
    delay = CMP_DELAY + CMP_DELAY_SLOPE * (level - CMP_LEVEL) + CMP_TAU * $ln(CMP_OVERDRIVE / overdrive);
    if (delay < 1.0e-12) delay = 1.0e-12;
    if (delay < 0.5 * CLK_PERIOD) cmp <= #(delay * 1.0e9) below;
  end

  initial refresh_outputs();

endmodule

// The column's analog model around the real column_ctrl. fg_offset and
// cmp_offset are plain variables at 0, for a testbench to set hierarchically.
module column_model #(
`include "column_parameters.svh"
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fgrst_req,
    input  real        ph,
    output logic [7:0] code,
    output logic       valid
);

  logic cmp, cmp_clk, pre_b, smp_b, hrst_b, rrst_b, ramp_en, rst;
  real  n1, vs, vr;
  real  fg_offset = 0.0, cmp_offset = 0.0;

  column_ctrl ctrl (
      .clk, .rst_n, .cmp, .fgrst_req, .cmp_clk, .pre_b, .smp_b, .hrst_b,
      .rrst_b, .ramp_en, .rst, .code, .valid
  );

  column_analog #(
`include "column_overrides.svh"
  ) analog (
      .pre_b, .smp_b, .hrst_b, .rrst_b, .ramp_en, .rst, .cmp_clk, .ph,
      .fg_offset, .cmp_offset, .cmp, .n1, .vs, .vr
  );

endmodule
