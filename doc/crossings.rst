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

CROSSINGS_TABLE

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

No block had to be mended at a crossing, so no crossing became a row.
