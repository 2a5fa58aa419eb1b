* Shared part of the bank for the far-column benches: reference, ramp, phase drivers, lines, rails
* The bank's supply pins are at the near end (vdd, 0). The other 63 columns' bias cells hang on
* their 63 reference outputs, joined, as one bias cell with m = 63.

* reference and the other columns' bias cells
Xbias_ref iref vbn_ramp iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others iout_others
+ iref_column vdd 0 bias_ref
Xothers_bias iout_others vbn_others vcas_others vdda_far vssa_far bias m=63
* the other columns' replicas as a resistor, about 0.4 V at 63 x 30 nA
Rothers_replicas vcas_others vssa_far 210k

* ramp, on the bank's quiet ground
Xramp vramp_near rrst_b ramp_en vbn_ramp vdd 0 ramp_gen

* drivers; the count bus and comparator clock lines are loaded but idle here, because the
* co-simulated logic drives the capture and the clock gate itself
Xdrivers pre_logic smp_logic hrst_logic rst_logic 0 rrst_logic ramp_en_logic 0 0 0 0 0 0 0 0
+ pre_near smp_near hrst_near rst_near clock_near rrst_b ramp_en
+ bus_near0 bus_near1 bus_near2 bus_near3 bus_near4 bus_near5 bus_near6 bus_near7 vdd 0 bank_drivers

* lines to the far column
Xpre_line pre_near pre_far 0 pre_line
Xsmp_line smp_near smp_far 0 smp_line
Xhrst_line hrst_near hrst_far 0 hrst_line
Xrst_line rst_near rst_far 0 rst_line
Xclock_line clock_near clock_far 0 clock_line
Xbus_line0 bus_near0 bus_far0 0 bus_line
Xbus_line1 bus_near1 bus_far1 0 bus_line
Xbus_line2 bus_near2 bus_far2 0 bus_line
Xbus_line3 bus_near3 bus_far3 0 bus_line
Xbus_line4 bus_near4 bus_far4 0 bus_line
Xbus_line5 bus_near5 bus_far5 0 bus_line
Xbus_line6 bus_near6 bus_far6 0 bus_line
Xbus_line7 bus_near7 bus_far7 0 bus_line

* rails, each from the bank's pins to the far column
Xvdda_rail vdd vdda_far vdd_rail
Xvssa_rail 0 vssa_far agnd_rail
Xvddc_rail vdd vddc_far vdd_rail
Xvssc_rail 0 vssc_far vss_rail

* Starting guess for the other columns' lumped bias cell. Without it the transient's operating
* point failed gmin and source stepping at tt, and ngspice went on with a transient one.
.nodeset v(vbn_others)=0.23 v(iout_others)=0.23 v(vcas_others)=0.4
