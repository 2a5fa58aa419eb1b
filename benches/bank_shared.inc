* shared part of the bank from today's cells, until the bank's own are in
Icolumn vdd iref_column 1u
Xbias_ramp iref vbn_ramp vcas_ramp vdd 0 bias
Rbias_ramp_load vcas_ramp 0 10meg
Xramp vramp_near rrst_b ramp_en vbn_ramp vdd 0 ramp_gen

Xdrive_pre pre_near pre_logic vdd 0 sg13g2_buf_4
Xdrive_smp smp_near smp_logic vdd 0 sg13g2_buf_4
Xdrive_hrst hrst_near hrst_logic vdd 0 sg13g2_buf_4
Xdrive_rst rst_near rst_logic vdd 0 sg13g2_buf_4
Xdrive_rrst rrst_b rrst_logic vdd 0 sg13g2_buf_1
Xdrive_ramp_en ramp_en ramp_en_logic vdd 0 sg13g2_buf_1

* lines as wire estimates with 63 columns' gate loads (plain R and C)
Rline_ramp vramp_near vramp_far 100
Cline_ramp vramp_near 0 1p
Rline_pre pre_near pre_far 200
Cline_pre pre_near 0 0.3p
Rline_smp smp_near smp_far 200
Cline_smp smp_near 0 0.2p
Rline_hrst hrst_near hrst_far 200
Cline_hrst hrst_near 0 0.3p
Rline_rst rst_near rst_far 200
Cline_rst rst_near 0 0.2p
Rvdda vdd vdda_far 1
Rvssa vssa_far 0 1
Rvddc vdd vddc_far 1
Rvssc vssc_far 0 1
