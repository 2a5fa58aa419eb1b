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
follower and ramp), the hold bench, the integration node's own deck, the follower
deck, the ramp deck, the comparator deck through its followers, and the column
bench.

Results
-------

The run of 2026-12-21 simulated the pixel with its replica, the integration node
and the follower from their extracted layouts, and the bias mirror, the ramp
generator and the comparator from their schematics. The table below was written
by ``python3 -m beakion.crossings build/crossings`` from that run's logs. The
sense and hold rows come from a later run on the redrawn pixel_replica (4u/1u
ISFET with its source floor and level shift), one ``signoff sim`` at a time; the
hold bench was not run at ss_1p08V_0C here, because that is a sign-off corner.
The column row is from the redrawn pixel too (36 minutes); the other blocks
contain no pixel, so their rows still stand. The sense bench's codes are estimates from the
ramp follower's own levels; the column bench's are the logic's. n0_col_245_mv
is N0 - COL at its lowest in the pH 6.75 frame, carried to code 245.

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
     - code_675 205, code_700 188, code_725 172, step_min_codes 16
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
   * - hold
     - ff_1p08V_70C
     - retained_low 0.5726, retained_high 0.8784, current_up_fa 128.3, current_down_fa -36.44, fg_mv 170
   * - hold
     - ff_wcs_1p08V_70C
     - retained_low 0.6343, retained_high 0.8813, current_up_fa 126.4, current_down_fa -40.95, fg_mv 170.2
   * - hold
     - ff_wcs_1p32V_70C
     - retained_low 0.969, retained_high 0.9754, current_up_fa 10.62, current_down_fa -8.467, fg_mv 328
   * - hold
     - ss_1p32V_0C
     - retained_low 0.9849, retained_high 1.012, current_up_fa -3.293, current_down_fa -4.273, fg_mv 206.7
   * - hold
     - ss_bcs_1p08V_0C
     - retained_low 0.9814, retained_high 1.015, current_up_fa -3.751, current_down_fa -4.488, fg_mv 202.6
   * - hold
     - ss_bcs_1p32V_0C
     - retained_low 0.9838, retained_high 1.012, current_up_fa -3.029, current_down_fa -3.98, fg_mv 206.5
   * - sense
     - ff_1p08V_70C
     - sens_mv_per_ph 166.9, code_675 214.7, code_700 196.8, code_725 179.6, step_min_codes 17.2, n0_col_245_mv -73.63
   * - sense
     - ff_wcs_1p08V_70C
     - sens_mv_per_ph 145.6, code_675 222.2, code_700 203.3, code_725 185.6, step_min_codes 17.73, n0_col_245_mv 74.24
   * - sense
     - ff_wcs_1p32V_70C
     - sens_mv_per_ph 156.9, code_675 219.5, code_700 199.4, code_725 180.4, step_min_codes 19.03, n0_col_245_mv 138.6
   * - sense
     - ss_1p08V_0C
     - sens_mv_per_ph 148.9, code_675 231.7, code_700 209.2, code_725 188.4, step_min_codes 20.76, n0_col_245_mv 151.8
   * - sense
     - ss_1p32V_0C
     - sens_mv_per_ph 153.7, code_675 226.1, code_700 203.1, code_725 181.8, step_min_codes 21.33, n0_col_245_mv 374.9
   * - sense
     - ss_bcs_1p08V_0C
     - sens_mv_per_ph 170, code_675 223.9, code_700 202.6, code_725 182.5, step_min_codes 20.05, n0_col_245_mv 14.6
   * - sense
     - ss_bcs_1p32V_0C
     - sens_mv_per_ph 177.5, code_675 219.2, code_700 197.1, code_725 176.4, step_min_codes 20.68, n0_col_245_mv 237.4

Every block works at every crossing, and every figure that a row of the
specification or of a block's own configuration bounds stays inside it, except
the hold at ff with a low supply. The smallest margins are these:

- At ff, 1.08 V, 70 C the source floor (VDD less three PMOS V_SG) falls with
  the supply, FG sits at 0.17 V, and MN2 leaks again: the FG keeps only 0.573
  and 0.878 of the two steps after 1 ms (0.634 and 0.881 with wcs passives),
  against 0.9 to 1.1 at the sign-off corners.
- N0 - COL at code 245 is 15 mV at ss with bcs passives and 1.08 V, and it
  would be negative at ff, 1.08 V, 70 C, against the 150 mV that keeps MC
  saturated. The pH 6.75 codes there still see 81 and 37 mV. With the earlier
  pixel the sense bench gave 71 mV at ss with bcs passives.
- The comparator decides within 2.10 ns of the clock edge at ss, 1.08 V, 0 C,
  against the 2.5 ns clock-high phase.
- The follower's headroom (V_GS plus its sink's knee) is at most 393 mV at ss,
  0 C, against the 500 mV that DR10 allows.
- The lowest sensitivity is 145.6 mV/pH at ff, wcs, 1.08 V, 70 C.
- The whole column at ff, 1.08 V, 70 C read codes 205, 188 and 172 for pH
  6.75, 7.0 and 7.25, a smallest step of 16 codes against 15 (204, 186 and
  170 with the earlier pixel).
