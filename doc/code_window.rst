Code window and its yield
=========================

The column reads N1 with a falling ramp that starts at VDD, so a code is the
number of clock cycles until the ramp follower's output drops below the signal
follower's. A higher pH leaves N1 nearer VDD and reads a lower code. The window
is codes 10 to 245, and a reading is good when pH 6.75, 7.0 and 7.25 stay inside
it with steps of at least 15 codes.

The input range below was read with the earlier pixel (a 1u/4u ISFET, before
the source floor and the level shift of the hold) and has not been repeated on
the present one. The yield table's last row is the present pixel, read through
the bank's ramp with its line and 63 other followers (make window-yield on
2026-12-22, extracted cells, signoff's samples 1 to 300 at tt); it took 111
minutes on 3 of 8 shared cores. The datasheet gives the present pixel's input range from the
model's transfer curve, and its 30-sample yield from the clean-clone run.

The sense bench turns every run into codes. It runs the ramp once through its
own follower, takes the step from the follower's output between codes 10 and
245, and reads each pH's code where that output meets the signal follower's.
Both followers and the ramp take part in the mismatch, so the codes include
their offsets. These are estimates from the ramp's levels: the whole column,
with the logic's latency subtracted, reads about 3 codes lower (204, 185 and 168
at tt in the clean-clone run with the comparator's schematic, where the
estimate gave 208, 188 and 170).

Input range
-----------

At the three sign-off corners (the clean-clone ``signoff run`` of the models
configuration on 2026-12-21, with the pixel, integration node and follower
extracted and the bias and ramp from their schematics), pH 7.0 after a reset at pH 7.0
lands near code 190, and the window reaches these pH values. They are
extrapolated from the local steps on each side, so they are estimates.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code at pH 7.0
     - Acid end (code 245)
     - Basic end (code 10)
   * - tt_1p20V_27C
     - 188
     - pH 6.27
     - pH 9.43
   * - ss_1p08V_0C
     - 195
     - pH 6.37
     - pH 9.49
   * - ff_1p32V_70C
     - 186
     - pH 6.20
     - pH 9.46

The acid side is the short one, because the pixel current grows exponentially
below the reset pH, so each 0.25 pH takes more codes than the last and the ramp's
256 counts run out first there. It cannot be widened by moving the reset level
down alone: that needs a larger step per code, which shrinks the 15-code steps.

Yield under mismatch
--------------------

The pixel's ISFET is matched to its replica only as well as two 0.5u/4u halves
each allow, and their current ratio sets the reset-level code. The ramp
capacitor was sized to centre the window on that spread (Design failures, code
window too narrow for the pixel's mismatch).

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Reset-level code, mean and sigma
     - Inside the window
     - Misses
   * - signoff run, rows reset_code_spread and code_window_yield
     - 30
     - 185.5, 15.0 codes
     - 30 of 30
     - none
   * - make window-yield
     - 300
     - 189.6, 15.6 codes
     - 294 of 300 (98.0%)
     - samples 60, 70, 176, 271 and 298 read pH 6.75 at codes 245.4 to 261.0;
       sample 163 (123 mV/pH) has a step of 14.5 codes
   * - make window-yield, present pixel with the bank's ramp
     - 300
     - 186.7, 17.1 codes
     - 293 of 300 (97.7%)
     - samples 136, 172, 224, 250, 260 and 271 read pH 6.75 at codes 245.7
       to 262.3; sample 77 has a step of 14.2 codes

Both runs are at tt with fixed seeds (signoff's samples 1 to 30 and 1 to 300),
on the same netlists as above. The 300-sample run took about 30 minutes on a
shared 8-core machine. The rows are stretch rows of the project's own, so they
are printed and gate nothing: reset_code_spread bounds the sigma at 7.5 codes
(half the smallest step) and code_window_yield asks for every sample, and both
are missed at 300 samples. A trim of the reset level, or a larger ISFET, is what
would close them.
