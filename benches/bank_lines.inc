* Shared lines of a bank of 64 columns at a 10 um pitch (0.64 mm), as wire estimates
*
* Signal lines are plain RC ladders of four 160 um segments. Sheet resistance from the kit's
* interconnect data: Metal3 and Metal5 0.088 ohm/sq, TopMetal1 0.018 ohm/sq. Capacitance is the
* kit's router value for Metal3 at minimum width with neighbours (0.183 fF/um) plus 0.0093 fF/um2
* of area for the width beyond 0.2 um (Metal3 over substrate).
*
* Each line carries the other 63 columns' input load, lumped at the segment ends: 8 columns at
* NEAR (columns 0 to 7), 16 at each inner node and 7 at FAR (columns 56 to 62), for a column under
* test at FAR (column 63). A column under test at NEAR as well adds one load more than the bank has.
* Every column adds 1 fF of stub (5 um of Metal2) to its pin.

* PRE_B, Metal3 1 um wide (56.3 ohm, 121.9 fF); load per column 3.24 fF, the precharge switch's gate
* and wiring in the extracted integrator (charge over a full swing, largest of the three corners)
.subckt pre_line NEAR FAR VSS
R0 NEAR n1 14.07
R1 n1 n2 14.07
R2 n2 n3 14.07
R3 n3 FAR 14.07
C0 NEAR VSS 49.16f
C1 n1 VSS 98.31f
C2 n2 VSS 98.31f
C3 n3 VSS 98.31f
C4 FAR VSS 44.92f
.ends

* SMP_B, as PRE_B; load per column 1.46 fF, the sample switch in the extracted integrator
.subckt smp_line NEAR FAR VSS
R0 NEAR n1 14.07
R1 n1 n2 14.07
R2 n2 n3 14.07
R3 n3 FAR 14.07
C0 NEAR VSS 34.92f
C1 n1 VSS 69.84f
C2 n2 VSS 69.84f
C3 n3 VSS 69.84f
C4 FAR VSS 32.46f
.ends

* HRST_B, as PRE_B; load per column 3.32 fF, the hold reset switch in the extracted integrator
.subckt hrst_line NEAR FAR VSS
R0 NEAR n1 14.07
R1 n1 n2 14.07
R2 n2 n3 14.07
R3 n3 FAR 14.07
C0 NEAR VSS 49.8f
C1 n1 VSS 99.59f
C2 n2 VSS 99.59f
C3 n3 VSS 99.59f
C4 FAR VSS 45.48f
.ends

* RST, as PRE_B; load per column 0.36 fF, the FG reset switch in the extracted pixel_replica
.subckt rst_line NEAR FAR VSS
R0 NEAR n1 14.07
R1 n1 n2 14.07
R2 n2 n3 14.07
R3 n3 FAR 14.07
C0 NEAR VSS 26.12f
C1 n1 VSS 52.23f
C2 n2 VSS 52.23f
C3 n3 VSS 52.23f
C4 FAR VSS 24.76f
.ends

* comparator clock, Metal3 1 um wide; load per column 4.94 fF, the CLK pin of one sg13g2_lgcp_1
* (typical Liberty)
.subckt clock_line NEAR FAR VSS
R0 NEAR n1 14.07
R1 n1 n2 14.07
R2 n2 n3 14.07
R3 n3 FAR 14.07
C0 NEAR VSS 62.76f
C1 n1 VSS 125.5f
C2 n2 VSS 125.5f
C3 n3 VSS 125.5f
C4 FAR VSS 56.82f
.ends

* one count-bus line, Metal3 1 um wide; load per column 2.28 fF, the D pin of one sg13g2_dlhq_1
* capture latch (typical Liberty)
.subckt bus_line NEAR FAR VSS
R0 NEAR n1 14.07
R1 n1 n2 14.07
R2 n2 n3 14.07
R3 n3 FAR 14.07
C0 NEAR VSS 41.48f
C1 n1 VSS 82.95f
C2 n2 VSS 82.95f
C3 n3 VSS 82.95f
C4 FAR VSS 38.2f
.ends

* VRAMP, Metal3 0.5 um wide (112.6 ohm, 118.9 fF), loaded by the other 63 columns' ramp followers
* The loads are follower cells with their sinks on VBN, so their gate capacitance (13.2 to 13.8 fF
* a column over the ramp's span, extracted) follows the ramp level as in the bank. Their 1 uA sinks
* flow from VDD to AGND. Feed VBN from a diode of its own: the 63 sinks' gate current pulled a
* column's 8u/8u diode low enough to cut that column's I_REP by 3%.
.subckt ramp_line NEAR FAR VBN VDD AGND
R0 NEAR n1 28.15
R1 n1 n2 28.15
R2 n2 n3 28.15
R3 n3 FAR 28.15
C0 NEAR AGND 22.86f
Xload0 NEAR out0 VBN VDD AGND follower m=8
C1 n1 AGND 45.73f
Xload1 n1 out1 VBN VDD AGND follower m=16
C2 n2 AGND 45.73f
Xload2 n2 out2 VBN VDD AGND follower m=16
C3 n3 AGND 45.73f
Xload3 n3 out3 VBN VDD AGND follower m=16
C4 FAR AGND 21.86f
Xload4 FAR out4 VBN VDD AGND follower m=7
.ends

* rails from the bank's supply pins to the far column, end to end
* VDD and VSS of the comparators and logic on TopMetal1 8 um wide, the quiet analog ground (C0,
* C_hold, C_ramp and the follower sinks) on Metal5 8 um wide
.subckt vdd_rail NEAR FAR
R0 NEAR FAR 1.44
.ends

.subckt vss_rail NEAR FAR
R0 NEAR FAR 1.44
.ends

.subckt agnd_rail NEAR FAR
R0 NEAR FAR 7.04
.ends