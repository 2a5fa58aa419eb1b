* The bank's ramp as one column sees it: ramp_gen at the near end of the ramp line, the column
* at its far end, and the other 63 columns' ramp followers on the line (benches/bank_lines.inc)
* The line's followers take their sink bias from the other columns' bias diodes, lumped as one
* device fed as bias_ref feeds them, because their gate current on one column's diode cut that
* column's currents.
.subckt bank_ramp VRAMP RRST_B RAMP_EN VBN VDD VSS
Iothers VDD vbn_others 63u
XMothers vbn_others vbn_others VSS VSS sg13_lv_nmos w=8u l=8u m=63 as=2.72p ad=2.72p ps=16.7u pd=16.7u
Xgenerator near RRST_B RAMP_EN VBN VDD VSS ramp_gen
Xline near VRAMP vbn_others VDD VSS ramp_line
.ends bank_ramp
