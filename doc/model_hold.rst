Hold of a reading in the column model
=====================================

Between two FG resets the floating gate leaks. The column model takes that leak
as a net current into FG at its released level (FG_CURRENT) and a conductance
that pulls FG back towards VRST (FG_CONDUCTANCE, mostly the off reset switch and
the ISFET's gate current as it changes with the FG level), on the FG's total
capacitance with the passivation (C_FG). Between two events the model solves
C_FG dv/dt = FG_CURRENT - FG_CONDUCTANCE v in closed form, and the pixel current
follows v. The model bench measures all three at the corner with a block run of
the hold bench's circuit (bias, pixel with replica, integration node in
precharge), with FG forced at its released level and 10 mV either side of it.

``make hold-record`` (model/hold_record.py) runs the model bench at each
sign-off corner and then the model for 6,250 conversions (10 ms) after a reset at
pH 7.0: once at constant pH, and once each with a step of +0.25 and -0.25 pH
that reaches the tenth conversion, about 16 us after the release. The record is
model_hold.csv in this folder, one row for each run of equal codes. These are
model figures, with the parameters from the extracted cells of the design as
drawn (run on 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Corner
     - FG current
     - Conductance
     - C_FG
     - pH 7.0, codes at 19 us / 1 ms / 10 ms
     - +0.25 pH
     - -0.25 pH
   * - tt, 1.2 V, 27 C
     - -4.6 fA
     - 0.81 pS
     - 88.7 fF
     - 189 / 188 / 186
     - 170 / 170 / 169
     - 210 / 209 / 205
   * - ss, 1.08 V, 0 C
     - -3.7 fA
     - 0.14 pS
     - 94.3 fF
     - 192 / 192 / 189
     - 173 / 172 / 171
     - 213 / 213 / 210
   * - ff, 1.32 V, 70 C
     - +2.3 fA
     - 2.9 pS
     - 86.4 fF
     - 188 / 188 / 189
     - 170 / 170 / 176
     - 207 / 207 / 203

A step of 0.25 pH is 18 to 21 codes. Within the first millisecond every code
moves by one at most, which is what the hold rows ask of the transistors (the
hold bench keeps 96 to 101% of a step at 1 ms). Over 10 ms the two mechanisms
show. At tt and ss the net current drifts FG down about 0.04 to 0.05 mV/ms, so
every code falls by 2 or 3 codes, and a step that raises FG (lower pH) loses
another code or two to the conductance. At ff the conductance dominates (a time
constant of about 30 ms), and both steps shrink towards the reset level, by 6 of
18 codes and 4 of 19 codes. A reading therefore stays within one code of its
value for about 1 ms after the release at every corner, and the error budget's
valid reading time (from the hold bench on transistors) is the same figure against
the reading's noise.
