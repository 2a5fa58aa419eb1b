* Shared part of the bank for the far-column benches: ramp, phase drivers, lines, rails
* The bank's supply pins are at the near end (vdd, 0). The ramp's bias comes in on vbn_ramp.

* ramp, on the bank's quiet ground
Xramp vramp_near rrst_b ramp_en vbn_ramp vdd 0 ramp_gen

* phase and ramp drivers
* These are the cells of bank_drivers less its comparator clock and count-bus drivers, which would
* sit idle here because the co-simulated logic gates the clock and captures the code itself; they
* cost a quarter of the run time. m = 2 stands for two cells in parallel, as in bank_drivers, which
* tests/test_bank_benches.py holds them to.
Xdrive_pre pre_near pre_logic vdd 0 sg13g2_buf_16 m=2
Xdrive_smp smp_near smp_logic vdd 0 sg13g2_buf_16 m=2
Xdrive_hrst hrst_near hrst_logic vdd 0 sg13g2_buf_16 m=2
Xdrive_rst rst_near rst_logic vdd 0 sg13g2_buf_16
Xdrive_rrst rrst_b rrst_logic vdd 0 sg13g2_buf_2
Xdrive_ramp_en ramp_en ramp_en_logic vdd 0 sg13g2_buf_1

* phase lines to the far column
Xpre_line pre_near pre_far 0 pre_line
Xsmp_line smp_near smp_far 0 smp_line
Xhrst_line hrst_near hrst_far 0 hrst_line
Xrst_line rst_near rst_far 0 rst_line

* rails, each from the bank's pins to the far column
Xvdda_rail vdd vdda_far vdd_rail
Xvssa_rail 0 vssa_far agnd_rail
Xvddc_rail vdd vddc_far vdd_rail
Xvssc_rail 0 vssc_far vss_rail
