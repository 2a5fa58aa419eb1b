* The bank's current reference: the far column's current, the ramp's bias, and the other columns'
* bias cells

* reference and the other columns' bias cells
Xbias_ref iref vbn_ramp iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others
+ iref_column vdd 0 bias_ref
* the other columns' bias cells as their input, one 8u/8u reference diode each, joined; its gate
* also biases the other columns' followers on the ramp line
XMNothers iout_others iout_others vssa_far vssa_far sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u m=63
