* bank_ctrl with one column's clock gate and capture, co-simulated in Icarus through d_cosim
* (build/logic/bank_cosim.vvp from make cosim). cmp_clk is that column's own gated comparator clock.
* Each input sees a kit inverter as its gate load. Bridge delays are 1 ps, because their 1 ns
* default would shift every phase edge.
.subckt bank_logic clk rst_n cmp fgrst_req cmp_clk pre_b smp_b hrst_b rrst_b ramp_en rst
+ code7 code6 code5 code4 code3 code2 code1 code0 valid VDD VSS
Xload_clk clk_load clk VDD VSS sg13g2_inv_1
Xload_rst_n rst_n_load rst_n VDD VSS sg13g2_inv_1
Xload_cmp cmp_load cmp VDD VSS sg13g2_inv_1
Xload_fgrst fgrst_load fgrst_req VDD VSS sg13g2_inv_1

Ain [clk rst_n cmp fgrst_req] [d_clk d_rst_n d_cmp d_fgrst_req] bank_to_logic

Alogic [d_clk d_rst_n d_cmp d_fgrst_req]
+ [d_cmp_clk d_pre_b d_smp_b d_hrst_b d_rrst_b d_ramp_en d_rst
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] bank_model

Aout [d_cmp_clk d_pre_b d_smp_b d_hrst_b d_rrst_b d_ramp_en d_rst
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [cmp_clk pre_b smp_b hrst_b rrst_b ramp_en rst code7 code6 code5 code4 code3 code2 code1 code0 valid] bank_from_logic
.ends bank_logic

* one transient only: d_cosim starts Icarus once a session
.model bank_to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model bank_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/bank_cosim.vvp"]
.model bank_from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=50p t_fall=50p)
