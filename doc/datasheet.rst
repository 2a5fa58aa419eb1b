Beakion ISFET pH column: datasheet
==================================

Beakion is an ISFET pH readout for a DNA-sequencing sensor chip on IHP SG13G2
at 1.2 V: a bank of 64 columns that convert together and share one ramp, one
count and one sequencer. In each column a weak-inversion ISFET discharges a
precharged node for a fixed 304 cycles of a 200 MHz clock, so its exponential
current law turns the pH shift on the floating gate (FG) into a step of about
150 mV/pH at the hold node N1. A single-slope ADC of 256 counts converts N1 to
an 8-bit code once every 320 cycles (1.6 us), while the next sample
integrates. The technique is the pH-to-time-to-voltage conversion of "A
201mV/pH, 375 fps and 512x576 CMOS ISFET Sensor in 65nm CMOS Technology"
(Section II.B).

A column contains the three-transistor pixel with its replica (the reset
level), its own bias mirror, the integration node, the signal follower and a
ramp follower beside it, a StrongARM comparator, and a capture of 29 kit cells
(a clock gate for its comparator and the latches of its code). The bank adds
the current reference bias_ref, the ramp generator, the drivers of the phase,
clock and count-bus lines, and the controller bank_ctrl. All eight analog cells
(the six of a column with bias_ref and ramp_gen) are drawn, and the figures
below are from their extracted netlists (capacitance only).

Pins
----

The bank:

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V; each column's quiet analog pair and its comparator's
       pair run from these pins as separate rails
   * - CLK
     - in
     - 200 MHz clock
   * - RST_N
     - in
     - logic reset, active low, released while CLK is low
   * - IREF
     - in
     - 1 uA reference current into the bank
   * - SEL
     - in
     - row select of the pixels
   * - FGRST
     - in
     - FG reset request of every column, rising edge
   * - PLATE_k
     - inout
     - floating gate of column k, to the passivation and the electrolyte
   * - CODE_k[7:0]
     - out
     - code of column k's last conversion
   * - VALID
     - out
     - high for 8 cycles from cycle 264 when every CODE_k holds a valid
       reading

A column (circuits/bank_column.spice and rtl/column_capture.sv):

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - quiet pair of the bias, pixel, integrator and followers
   * - VDDC, VSSC
     - supply
     - pair of the comparator and the capture
   * - IREF
     - in
     - 1 uA from bias_ref, into the column's bias cell
   * - SEL, RST, PRE_B, SMP_B, HRST_B
     - in
     - row select, FG reset and the integration phases, from the bank's
       drivers
   * - VRAMP
     - in
     - the bank's ramp line, into the column's ramp follower
   * - CMP_CLK
     - in
     - the bank's gated comparator clock, into the column's clock gate
   * - ARM, COPY, RAMP_EN
     - in
     - capture window, code copy (slot 32) and ramp enable from bank_ctrl
   * - COUNT[7:0]
     - in
     - the count bus, in Gray code
   * - PLATE
     - inout
     - floating gate
   * - CODE[7:0]
     - out
     - code of the last conversion

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 200 MHz, one conversion every 320 cycles
   * - Reference current
     - 1 uA
   * - Coupling from the reference electrode to FG
     - 0.308 (set by the passivation capacitance, see below)
   * - Surface sensitivity of the electrolyte
     - 46 mV/pH at 27 C, proportional to absolute temperature

Conversion timing
-----------------

One conversion takes 320 cycles. The integration of one sample overlaps the
conversion of the previous one, and every phase edge sits on an 8-cycle grid.

.. list-table::
   :header-rows: 1

   * - Cycles
     - Action
   * - 0
     - the sample switch opens and N1 holds sample k; the ramp is released
       from VDD and the count starts
   * - 8 to 15
     - N0 is precharged to VDD
   * - 16 to 319
     - the ISFET discharges N0 through the cascode (304 cycles)
   * - 0 to 257
     - the ramp falls and the count bus counts in Gray code; each column's
       capture latches close when its comparator flips, and its clock gate
       stops its comparator; the bus stops at Gray(255), so a column that
       does not cross reads 255
   * - 256 to 263
     - every column copies its capture into its code latches; CODE_k holds
       the code of sample k from here
   * - 264
     - VALID is high for 8 cycles
   * - 264 to 271
     - N1 is reset to VDD
   * - 280 to 319
     - the sample switch is closed, and C0 and C_hold integrate together

A higher pH lowers the pixel current, leaves N1 nearer VDD and reads a lower
code.

FG reset
--------

The FG is reset once per nucleotide flow. A rising edge on FGRST is
synchronised on count bit 5, and RST rises at cycle 96 of a conversion, 97 to
415 cycles after the request, and falls 320 cycles later at cycle 96 of the next
one. A request during a reset is absorbed by it. VALID stays low from the
synchronised request until the code of the second conversion after the one in
which RST rises, because those samples were integrated partly under reset.
pH is read as a change from a baseline, the mean of the 16 valid codes that
follow, which removes the reset's kT/C, its charge step and any charge trapped
before the reset.

Results
-------

Every figure is from the clean-clone run of 2026-12-24 (``signoff run`` of the
models configuration) with all eight analog cells extracted, unless a row names
another run. The column rows are measured on the far column of the bank. The
codes are for pH 6.75, 7.0 and 7.25 after a reset at pH 7.0 with the
trapped-charge step applied before it.

.. list-table::
   :header-rows: 1
   :widths: 34 18 14 34

   * - Row
     - Limit
     - Corner
     - Extracted
   * - Sensitivity at N1, chord over pH 6.75 to 7.25
     - at least 100 mV/pH
     - tt / ss / ff
     - 149.0 / 129.7 / 166.3 mV/pH
   * - Sensitivity spread under mismatch
     - at most 15%
     - tt
     - 6.5% (30 samples); 7.7% (300 samples, ``make window-yield``)
   * - Whole column (far column of the bank), codes at pH 6.75 and 7.25,
       smallest step
     - 10 to 245, steps of at least 15
     - tt / ss / ff
     - 212 and 172, 222 and 181, 206 and 169; steps 19 / 20 / 18
       (clean-clone ``signoff run`` at a630e32, extracted)
   * - FG droop over 20.8 us after reset
     - at most 0.3 mV
     - ff, 70 C
     - 0.0123 mV
   * - FG step kept 1 ms after +-0.25 pH, lower / higher sign (our own rows)
     - 0.9 to 1.1
     - tt / ss / ff
     - 0.976 / 1.006, 0.986 / 1.010, 0.961 / 0.975
   * - Column power, converting every 1.6 us
     - at most 70 uW (ours: 30 uW in a bank)
     - tt
     - 35.11 uW a column of the bank (``signoff sim``; ours missed, see Power)
   * - Input-referred noise of a reading (estimate from .noise)
     - at most 0.015 pH rms
     - tt
     - 0.0092 pH rms
   * - Comparator: wrong decisions on a +-1 mV pattern at the bank ramp's
       levels of codes 10, 128 and 245 (a limit of our own)
     - 0
     - tt / ss / ff
     - 0 / 0 / 1, listed as open
   * - Model against transistors on sensitivity
     - within 10%
     - tt / ss / ff
     - 4.1 / 4.2 / 4.8% (model 155.1 / 135.2 / 174.1 mV/pH)
   * - Model's steps and codes against the transistors' (our own rows)
     - 2 and 3 codes
     - tt / ss / ff
     - steps 1.02 / 0.98 / 1.25, codes 1.47 / 2.02 / 2.90
   * - The bank's ramp at the far column: linearity, against the near
       column (our own rows)
     - 0.5 and 0.25 LSB
     - tt / ss / ff
     - 0.143 / 0.145 / 0.169 LSB; 0.012 LSB at every corner
   * - Slowest phase or clock edge at the far column (our own row)
     - 0.2 ns
     - tt / ss / ff
     - 0.107 / 0.152 / 0.082 ns
   * - Logic bench around the model, reset test
     - 0 failures, 0 unknown outputs
     - RTL in Icarus
     - 0 failures, 0 unknown outputs
   * - Bank logic (bank_ctrl and 64 captures) routed at 200 MHz, 5% derate
     - 0 violations, slack at least 0 ns
     - slow and fast Liberty
     - 0 violations, worst setup slack +0.216 ns, worst hold slack +0.127 ns

The crosstalk row of our own (a quiet column's code moves at most 1 code when
the other 62 columns' crossing moves from pH 7.25 to 6.75) is met with shifts of
1 / 0 / 1 code at tt / ss / ff (clean-clone ``signoff run`` at a630e32,
extracted).

Power
-----

A column of the bank draws 35.11 uW at tt, 1.2 V, 27 C (``signoff sim
signoff/beakion.toml power --corner tt_1p20V_27C`` on 2026-12-22, cells
extracted), against the locked 70 uW and against our own 30 uW, which is
missed and listed as open. The power bench simulates a column slice (its
comparator, clock gate and capture as 428 kit transistors, followers and the
rest) and the shared part (drivers with the lines' loads, ramp_gen, bias_ref)
on transistors over one conversion at pH 7.0 (crossing at cycle 149), each
group on a supply of its own, and adds the shared logic's power from OpenSTA
on the routed bank_ctrl with the logic bench's activity. The run took 25
minutes.

.. list-table:: Power of one column of 64, tt
   :header-rows: 1

   * - part
     - uW a column
     - plan's budget
   * - comparator, clocked to its crossing and once at cycle 304
     - 11.12
     - 12
   * - clock gate and capture (428 kit transistors)
     - 11.53
     - 7
   * - two followers
     - 2.48
     - 3 (with the next row)
   * - pixel, replica, integrator and bias cell
     - 1.03
     -
   * - shared: bank_ctrl 248.3, drivers and lines 236.4, bias_ref 84.5,
       ramp 3.8 uW, over 64
     - 8.95
     - 4
   * - total
     - 35.11
     - 26

The drivers' share is mostly the comparator clock line to the 64 clock gates
at 200 MHz; bank_ctrl's 248.3 uW (3.9 uW a column) is registers 151.5 uW (the
eight Gray bus flops about 97 uW of it), clock 75.9 uW and logic 20.9 uW.
The capture and the shared part are the two terms over their budget.

The standalone column (N = 1) drew 64.4 uW with its own count and sequencer in
the clean-clone run before the bank, with the standalone ramp of 100 nA; with
the bank's ramp of 2.8 uA it will draw about 3 uW more (an estimate).
``make standalone-power`` records it and was not run this time.

Error budget
------------

The error of one reading, one conversion less the baseline, comes from
``make budget`` (model/budget.py), which runs the noise, sense and hold benches
at each corner with the cells extracted, run on 2026-12-22 after the sense
bench was set to start precharged and its ramp to read through the bank's
line. Its gain spread is the 300-sample run of ``make window-yield`` of the
same day.
Its record is budget.csv in this folder. Random terms are estimates from .noise runs, kT/C and the
discharge current, referred to N1 and divided by the corner's sensitivity.

.. list-table::
   :header-rows: 1

   * - Term (pH rms unless stated)
     - tt
     - ss
     - ff
   * - Precharge, hold reset and sampling kT/C
     - 0.0024
     - 0.0026
     - 0.0024
   * - Discharge shot noise
     - 0.0053
     - 0.0052
     - 0.0086
   * - ISFET flicker
     - 0.0014
     - 0.0009
     - 0.0056
   * - Signal and ramp followers
     - 0.0048
     - 0.0050
     - 0.0048
   * - Comparator
     - 0.0031
     - 0.0039
     - 0.0027
   * - Ramp reset kT/C and ramp current
     - 0.0010
     - 0.0010
     - 0.0011
   * - Quantization
     - 0.0040
     - 0.0039
     - 0.0042
   * - Reading, in quadrature
     - 0.0092
     - 0.0095
     - 0.0126
   * - Sensitivity at N1 (mV/pH)
     - 149.0
     - 129.7
     - 166.3
   * - Gain spread under mismatch, sigma per pH of change (tt, 300 samples)
     - 0.077
     - 0.077
     - 0.077
   * - FG drift at constant pH (pH per ms)
     - -0.0037
     - -0.0030
     - 0.0017
   * - Decay time constant of a step (ms)
     - 113
     - 529
     - 30
   * - Valid reading time after the release (us)
     - 1582
     - 2711
     - 1304
   * - FG reset kT/C, removed by the baseline
     - 0.0160
     - 0.0162
     - 0.0156
   * - FG reset charge step, removed by the baseline
     - 0.101
     - 0.084
     - 0.106
   * - Charge trapped after the release for one pH (fC)
     - 1.15
     - 1.11
     - 1.20

Offsets that the baseline removes, per flow: the FG reset's kT/C (about
0.016 pH on 75 to 87 fF) and its charge step (0.08 to 0.11 pH). Charge trapped
on the FG after the release is not removed; 1.2 fC moves the reading by one pH.

At ff the reading's noise rises to 0.0127 pH, because the discharge shot noise
and the ISFET flicker terms grow there (0.0086 and 0.0056 pH, against 0.0048 and
0.0009 with the earlier pixel). The noise bench's terms were not split further,
so which device of the present pixel adds them is not known. The noise row is
judged at tt.

Holding a reading
-----------------

pH is read as a change from the reset at the start of a flow, so the FG must
keep a pH change between resets. Two things move it. The net current into FG is
what is left of the ISFET's gate current, MN2's drain-overlap current and the
pixel drain's overlap current into the gate, which the replica's level shift
sets against each other. MN2's off conductance pulls FG back towards VRST, and
the source floor keeps it small at ff by holding FG at 0.33 V there. The hold
bench (``signoff run``, extracted) steps the pH by +0.25 and -0.25 after a
reset and reads FG 5 us and 1 ms after each step. The valid reading time comes
from ``make budget``: the time after the release at which a reading of a
0.25 pH step, made just after the baseline, has moved by the reading's rms noise
through drift and decay together, for the worse sign.

.. list-table::
   :header-rows: 1

   * - Corner
     - FG step kept after 1 ms, lower / higher sign
     - Drift at constant pH
     - Decay time constant
     - Valid reading time after the release
   * - tt, 1.2 V, 27 C
     - 0.977 / 1.006
     - -0.052 mV/ms
     - 114 ms
     - 1.54 ms
   * - ss, 1.08 V, 0 C
     - 0.985 / 1.011
     - -0.042 mV/ms
     - 539 ms
     - 2.41 ms
   * - ff, 1.32 V, 70 C
     - 0.959 / 0.977
     - +0.035 mV/ms
     - 30 ms
     - 1.23 ms

A pH change cannot be held through a whole flow on sg13_lv. Within one
reading's noise (about 0.13 mV on FG) a hold of 1 s needs a net FG current of
about 11 aA and a decay time constant of about 30 s. The lowest lv gate current
measured at 28 nA is 4 to 27 fA, and the net current here is 2 to 12 fA only
because three currents of that size are set against each other. A flow is
therefore read in windows of a few milliseconds after an FG reset, and a system
that reads for longer must reset more often or fit the drift from two
baselines. The column model's record of 10 ms after a reset is in "Hold of a
reading in the column model".

At ff, 1.08 V, 70 C, a crossing of the specification's ranges but not a
sign-off corner, the floor falls with the supply (it is VDD less three PMOS
V_SG), FG sits at 0.17 V and MN2 leaks again, so the FG keeps only 0.57 and
0.88 of the two steps after 1 ms. That case is open in signoff/pending.

Input range and code window
---------------------------

After a reset at pH 7.0 the code falls as the pH rises, about 20 codes per
0.25 pH near pH 7. The column model (``make transfer``, model/transfer.py, with
each corner's parameters from the model bench's block runs on the extracted
cells) gives this transfer curve from pH 4 to 10. Its record is
model_transfer.csv in this folder.

.. list-table::
   :header-rows: 1

   * - Corner
     - Acid end (code 245)
     - No crossing (code 255) below
     - Basic end
   * - tt, 1.2 V, 27 C
     - pH 6.40
     - pH 6.25
     - beyond pH 10 (code 50 there)
   * - ss, 1.08 V, 0 C
     - pH 6.45
     - pH 6.30
     - beyond pH 10 (code 52 there)
   * - ff, 1.32 V, 70 C
     - pH 6.35
     - pH 6.20
     - beyond pH 10 (code 53 there)

The two ends are limited by different things. Towards the acid side the pixel
current grows exponentially, so each 0.25 pH takes more codes than the last,
and the ramp's 256 counts run out about 0.6 pH below the reset point. Towards
the basic side the current falls exponentially, N1 approaches VDD less the
switch pedestal, and the code approaches its floor slowly, so the window does
not close within pH 10. The model's codes sit 10, 17 and 6 below the
transistors' at tt, ss and ff (the model bench prints both), so on transistors
the acid end lies about 0.1 to 0.2 pH higher than in the table.

Under mismatch, with the earlier pixel (a 1u/4u ISFET, before the hold was
built), 294 of 300 samples of the sense bench at tt kept pH 6.75, 7.0 and 7.25
inside codes 10 to 245 with steps of at least 15 (98.0%, ``make
window-yield``), and the reset-level code had a sigma of 15.6 codes; the misses
are listed in "Code window and its yield". The 300-sample run has not been
repeated on the present pixel. In the 30-sample run of the clean-clone CI at tt,
27 of 30 samples (0.9) keep the three pH values inside the window with steps of
at least 15 codes, and the reset-level code has a sigma of 15.0 codes.

Passivation
-----------

The coupling of 0.308 sets the passivation capacitance. The FG carries the
ISFET gate and a 40 fF MIM, 59.0 fF in all at tt on the extracted pixel (the
sense bench's own calibration step), so the passivation needs 59.0 fF x 0.308 /
0.692 = 26.3 fF. At the reference paper's 0.026 fF/um2 (Section IV) that is about
1,000 um2, a sensing plate of about 32 um x 32 um, against the paper's 4.4 um
pitch.

The sensitivity at N1 scales with the coupling. A 4.4 um pitch gives about
0.5 fF of passivation, a coupling of 0.0085 with this FG, and about 4 mV/pH at
N1. Leaving out the MIM brings the FG down to about 18 fF, a coupling of about
0.026 at that pitch, and makes the reset's charge step about three times larger.
A denser pixel therefore needs a much smaller FG, which the kit's smallest
weak-inversion ISFET and the reset switch do not give here.

Plots
-----

Made by ``make plots`` (scripts/plots.py). The first two come from the model's
transfer record, the third from the 300 mismatch samples of ``make
window-yield`` (the sense bench on the extracted cells at tt).

.. image:: plot_code_ph.png

.. image:: plot_n1_ph.png

.. image:: plot_sensitivity_mismatch.png

Layout
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Layout
   * - pixel_replica
     - 738 um2
     - .. image:: layout_pixel_replica.png
   * - integrator
     - 163 um2
     - .. image:: layout_integrator.png
   * - follower
     - 207 um2
     - .. image:: layout_follower.png
   * - comparator
     - 215 um2
     - .. image:: layout_comparator.png
   * - bias
     - 1,139 um2
     - .. image:: layout_bias.png
   * - ramp_gen (the bank's)
     - 11,917 um2
     - .. image:: layout_ramp_gen.png
   * - bias_ref (the bank's)
     - 8,457 um2
     - .. image:: layout_bias_ref.png
