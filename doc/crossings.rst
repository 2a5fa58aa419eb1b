Crossings of the specification's ranges
=======================================

The three sign-off corners pair slow MOS with low supply and cold, and fast MOS
with high supply and hot, each with the passives that go the same way. The
specification's ranges allow other pairings, so each block's shortest bench was
run once at seven more, and the whole column once at the fast, hot, low-supply
one. They are not rows: none runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 24

   * - Corner
     - MOS
     - Supply
     - Temp
     - Passives (res, cap)
   * - ss_1p08V_0C
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ss_1p32V_0C
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ff_1p08V_70C
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ss_bcs_1p08V_0C
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ss_bcs_1p32V_0C
     - ss
     - 1.32 V
     - 0 C
     - bcs
   * - ff_wcs_1p08V_70C
     - ff
     - 1.08 V
     - 70 C
     - wcs
   * - ff_wcs_1p32V_70C
     - ff
     - 1.32 V
     - 70 C
     - wcs

The corners and benches are in crossings/crossings.toml, and ``make crossings``
runs them all (``signoff sim`` at each corner, logs in build/crossings). The
benches are the bias deck, the sense bench (pixel with replica, integration node,
follower and ramp), the integration node's own deck, the follower deck, the ramp
deck, the comparator deck through its followers, and the column bench.

Results
-------

The run of 2026-12-21 simulated the pixel with its replica, the integration node
and the follower from their extracted layouts, and the bias mirror, the ramp
generator and the comparator from their schematics. The table below was written
by ``python3 -m beakion.crossings build/crossings`` from that run's logs. The
sense bench's codes are estimates from the ramp follower's own levels; the
column bench's are the logic's.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Bench
     - Corner
     - Figures
   * - bias
     - ff_1p08V_70C
     - irep_na 33.33, irep_supply_pct 0.286
   * - bias
     - ff_wcs_1p08V_70C
     - irep_na 33.33, irep_supply_pct 0.286
   * - bias
     - ff_wcs_1p32V_70C
     - irep_na 33.52, irep_supply_pct 0.286
   * - bias
     - ss_1p08V_0C
     - irep_na 28.46, irep_supply_pct 0.4111
   * - bias
     - ss_1p32V_0C
     - irep_na 28.67, irep_supply_pct 0.4111
   * - bias
     - ss_bcs_1p08V_0C
     - irep_na 28.46, irep_supply_pct 0.4111
   * - bias
     - ss_bcs_1p32V_0C
     - irep_na 28.67, irep_supply_pct 0.4111
   * - column
     - ff_1p08V_70C
     - code_675 204, code_700 186, code_725 170, step_min_codes 16
   * - comparator
     - ff_1p08V_70C
     - input_10_mv 835.7, input_245_mv 368.1, errors 0, decide_ns 0.9216
   * - comparator
     - ff_wcs_1p08V_70C
     - input_10_mv 840.4, input_245_mv 454.1, errors 0, decide_ns 0.9688
   * - comparator
     - ff_wcs_1p32V_70C
     - input_10_mv 1052, input_245_mv 659.5, errors 0, decide_ns 0.6643
   * - comparator
     - ss_1p08V_0C
     - input_10_mv 728, input_245_mv 380.7, errors 0, decide_ns 2.103
   * - comparator
     - ss_1p32V_0C
     - input_10_mv 932.3, input_245_mv 585.8, errors 0, decide_ns 1.06
   * - comparator
     - ss_bcs_1p08V_0C
     - input_10_mv 724.6, input_245_mv 301.5, errors 0, decide_ns 1.947
   * - comparator
     - ss_bcs_1p32V_0C
     - input_10_mv 927.8, input_245_mv 503.5, errors 0, decide_ns 0.9472
   * - follower
     - ff_1p08V_70C
     - vgs_mv 147.4, gain 0.8703, headroom_mv 285.6
   * - follower
     - ff_wcs_1p08V_70C
     - vgs_mv 147.4, gain 0.8703, headroom_mv 285.6
   * - follower
     - ff_wcs_1p32V_70C
     - vgs_mv 141.8, gain 0.8825, headroom_mv 280.2
   * - follower
     - ss_1p08V_0C
     - vgs_mv 276.5, gain 0.8798, headroom_mv 392.5
   * - follower
     - ss_1p32V_0C
     - vgs_mv 272.4, gain 0.8884, headroom_mv 388.3
   * - follower
     - ss_bcs_1p08V_0C
     - vgs_mv 276.5, gain 0.8798, headroom_mv 392.5
   * - follower
     - ss_bcs_1p32V_0C
     - vgs_mv 272.4, gain 0.8884, headroom_mv 388.3
   * - integrator
     - ff_1p08V_70C
     - dv1_mv 410.1, n0_headroom_mv 357.6
   * - integrator
     - ff_wcs_1p08V_70C
     - dv1_mv 350.8, n0_headroom_mv 456.2
   * - integrator
     - ff_wcs_1p32V_70C
     - dv1_mv 354.9, n0_headroom_mv 692.7
   * - integrator
     - ss_1p08V_0C
     - dv1_mv 343.5, n0_headroom_mv 330.3
   * - integrator
     - ss_1p32V_0C
     - dv1_mv 348.5, n0_headroom_mv 568.3
   * - integrator
     - ss_bcs_1p08V_0C
     - dv1_mv 403.2, n0_headroom_mv 233.5
   * - integrator
     - ss_bcs_1p32V_0C
     - dv1_mv 408.4, n0_headroom_mv 471.1
   * - ramp
     - ff_1p08V_70C
     - ramp_lsb_mv 2.381, ramp_inl_pct 0.1712, vr_span_v 0.5308
   * - ramp
     - ff_wcs_1p08V_70C
     - ramp_lsb_mv 1.994, ramp_inl_pct 0.1324, vr_span_v 0.4443
   * - ramp
     - ff_wcs_1p32V_70C
     - ramp_lsb_mv 2.009, ramp_inl_pct 0.1332, vr_span_v 0.4506
   * - ramp
     - ss_1p08V_0C
     - ramp_lsb_mv 1.72, ramp_inl_pct 0.1344, vr_span_v 0.3869
   * - ramp
     - ss_1p32V_0C
     - ramp_lsb_mv 1.732, ramp_inl_pct 0.139, vr_span_v 0.3924
   * - ramp
     - ss_bcs_1p08V_0C
     - ramp_lsb_mv 2.053, ramp_inl_pct 0.2181, vr_span_v 0.4618
   * - ramp
     - ss_bcs_1p32V_0C
     - ramp_lsb_mv 2.071, ramp_inl_pct 0.1696, vr_span_v 0.4693
   * - sense
     - ff_1p08V_70C
     - sens_mv_per_ph 170.4, code_675 207, code_700 188.7, code_725 171.2, step_min_codes 17.51
   * - sense
     - ff_wcs_1p08V_70C
     - sens_mv_per_ph 147.9, code_675 213.4, code_700 194.2, code_725 176.2, step_min_codes 17.98
   * - sense
     - ff_wcs_1p32V_70C
     - sens_mv_per_ph 151, code_675 210.3, code_700 191, code_725 172.6, step_min_codes 18.37
   * - sense
     - ss_1p08V_0C
     - sens_mv_per_ph 132.6, code_675 214.9, code_700 195, code_725 176.4, step_min_codes 18.57
   * - sense
     - ss_1p32V_0C
     - sens_mv_per_ph 134, code_675 210, code_700 190.1, code_725 171.3, step_min_codes 18.74
   * - sense
     - ss_bcs_1p08V_0C
     - sens_mv_per_ph 152.3, code_675 207.8, code_700 188.7, code_725 170.7, step_min_codes 17.99
   * - sense
     - ss_bcs_1p32V_0C
     - sens_mv_per_ph 154.6, code_675 203.1, code_700 184, code_725 165.8, step_min_codes 18.16

Every block works at every crossing, and every figure that a row of the
specification or of a block's own configuration bounds stays inside it. The
smallest margins are these:

- The comparator decides within 2.10 ns of the clock edge at ss, 1.08 V, 0 C,
  against the 2.5 ns clock-high phase.
- At ss with bcs passives and 1.08 V, N0 stays 234 mV above COL at its lowest,
  against the 150 mV that the cascode needs.
- The follower's headroom (V_GS plus its sink's knee) is at most 393 mV at ss,
  0 C, against the 500 mV that DR10 allows.
- The lowest sensitivity is 132.6 mV/pH at ss, 1.08 V, 0 C.
- The whole column at ff, 1.08 V, 70 C read codes 204, 186 and 170 for pH
  6.75, 7.0 and 7.25, a smallest step of 16 codes against 15.

No block had to be mended at a crossing, so no crossing became a row.
