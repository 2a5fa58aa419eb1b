column_ctrl co-simulation smoke test, two conversions

* Run from build/logic after "make cosim", with the kit .spiceinit beside it
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2
.param tclk=5n
* rst_n rises in the low phase before the edge of cycle 0 at 25 ns
.param tzero=25n
.param flip0=100
.param flip1=200

Vdd vdd 0 {vdd}

* Stimulus sources, each through a kit buffer
Vclk clk_src 0 pulse(0 {vdd} 5n 60p 60p {tclk/2-60p} {tclk})
Vrst rst_src 0 pwl(0 0 23.4n 0 23.46n {vdd})
Vfg fg_src 0 0
* Comparator stand-in: flips 1 ns after the chosen edge, clears after cycle 304
Vcmp cmp_src 0 pwl(0 0
+ {tzero+flip0*tclk+1n} 0 {tzero+flip0*tclk+1.06n} {vdd}
+ {tzero+304*tclk+1n} {vdd} {tzero+304*tclk+1.06n} 0
+ {tzero+(320+flip1)*tclk+1n} 0 {tzero+(320+flip1)*tclk+1.06n} {vdd}
+ {tzero+(320+304)*tclk+1n} {vdd} {tzero+(320+304)*tclk+1.06n} 0)

Xbclk clk clk_src vdd 0 sg13g2_buf_1
Xbrst rst_n rst_src vdd 0 sg13g2_buf_1
Xbfg fgrst_req fg_src vdd 0 sg13g2_buf_1
Xbcmp cmp cmp_src vdd 0 sg13g2_buf_1

* Into the logic
Ain [clk rst_n cmp fgrst_req] [d_clk d_rst_n d_cmp d_fgrst_req] to_logic
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

Actrl [d_clk d_rst_n d_cmp d_fgrst_req]
+ [d_cmp_clk d_pre_b d_smp_b d_hrst_b d_rrst_b d_ramp_en d_rst
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] column_ctrl
.model column_ctrl d_cosim simulation="ivlng" sim_args=["column_ctrl.vvp"]

Aout [d_cmp_clk d_pre_b d_smp_b d_hrst_b d_rrst_b d_ramp_en d_rst
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [a_cmp_clk a_pre_b a_smp_b a_hrst_b a_rrst_b a_ramp_en a_rst
+  a_code7 a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_valid] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p)

* Every output through a kit buffer
Xocmp cmp_clk a_cmp_clk vdd 0 sg13g2_buf_1
Xopre pre_b a_pre_b vdd 0 sg13g2_buf_1
Xosmp smp_b a_smp_b vdd 0 sg13g2_buf_1
Xohrst hrst_b a_hrst_b vdd 0 sg13g2_buf_1
Xorrst rrst_b a_rrst_b vdd 0 sg13g2_buf_1
Xoramp ramp_en a_ramp_en vdd 0 sg13g2_buf_1
Xorst rst a_rst vdd 0 sg13g2_buf_1
Xoc7 code7 a_code7 vdd 0 sg13g2_buf_1
Xoc6 code6 a_code6 vdd 0 sg13g2_buf_1
Xoc5 code5 a_code5 vdd 0 sg13g2_buf_1
Xoc4 code4 a_code4 vdd 0 sg13g2_buf_1
Xoc3 code3 a_code3 vdd 0 sg13g2_buf_1
Xoc2 code2 a_code2 vdd 0 sg13g2_buf_1
Xoc1 code1 a_code1 vdd 0 sg13g2_buf_1
Xoc0 code0 a_code0 vdd 0 sg13g2_buf_1
Xoval valid a_valid vdd 0 sg13g2_buf_1

* Loads, a switch gate or a buffer input each
Cl_cmp cmp_clk 0 5f
Cl_pre pre_b 0 2f
Cl_smp smp_b 0 2f
Cl_hrst hrst_b 0 2f
Cl_rrst rrst_b 0 2f
Cl_ramp ramp_en 0 2f
Cl_rst rst 0 2f

.control
set num_threads=1
option method=gear
save clk cmp cmp_clk pre_b smp_b hrst_b rrst_b ramp_en rst valid
+ code7 code6 code5 code4 code3 code2 code1 code0
tran 1n 3.05u

* Code after cycle 264 of each conversion
let t264 = 25n + 270*5n
let b = (v(code0) gt 0.6) + 2*(v(code1) gt 0.6) + 4*(v(code2) gt 0.6) + 8*(v(code3) gt 0.6)
+ + 16*(v(code4) gt 0.6) + 32*(v(code5) gt 0.6) + 64*(v(code6) gt 0.6) + 128*(v(code7) gt 0.6)
meas tran code_first find b at=1.3755u
meas tran code_second find b at=2.9755u
meas tran valid_first max v(valid) from=1.345u to=1.385u
meas tran valid_second max v(valid) from=2.945u to=2.985u

* Phase edges, in cycles from cycle 0
meas tran t_pre_fall when v(pre_b)=0.6 fall=1
meas tran t_pre_rise when v(pre_b)=0.6 rise=2
meas tran t_smp_fall when v(smp_b)=0.6 fall=1
meas tran t_hrst_fall when v(hrst_b)=0.6 fall=1
meas tran t_rrst_rise when v(rrst_b)=0.6 rise=2
meas tran t_ramp_fall when v(ramp_en)=0.6 fall=1
let pre_b_fall_cycle = floor((t_pre_fall - 25n) / 5n)
let pre_b_rise_cycle = floor((t_pre_rise - 25n) / 5n)
let smp_b_fall_cycle = floor((t_smp_fall - 25n) / 5n)
let hrst_b_fall_cycle = floor((t_hrst_fall - 25n) / 5n)
let rrst_b_rise_cycle = floor((t_rrst_rise - 25n) / 5n)
let ramp_en_fall_cycle = floor((t_ramp_fall - 25n) / 5n)
echo "code_first = $&code_first"
echo "code_second = $&code_second"
echo "valid_first = $&valid_first"
echo "valid_second = $&valid_second"
echo "pre_b_fall_cycle = $&pre_b_fall_cycle"
echo "pre_b_rise_cycle = $&pre_b_rise_cycle"
echo "smp_b_fall_cycle = $&smp_b_fall_cycle"
echo "hrst_b_fall_cycle = $&hrst_b_fall_cycle"
echo "rrst_b_rise_cycle = $&rrst_b_rise_cycle"
echo "ramp_en_fall_cycle = $&ramp_en_fall_cycle"

* cmp_clk: edges 1 to 264 fall in cycles 0 to 263, edge 265 in cycle 304
meas tran t_cmp_264 when v(cmp_clk)=0.6 rise=264
meas tran t_cmp_265 when v(cmp_clk)=0.6 rise=265
meas tran t_cmp_266 when v(cmp_clk)=0.6 rise=266
let cmp_clk_edge264_cycle = floor((t_cmp_264 - 25n) / 5n)
let cmp_clk_edge265_cycle = floor((t_cmp_265 - 25n) / 5n)
let cmp_clk_edge266_cycle = floor((t_cmp_266 - 25n) / 5n)
echo "cmp_clk_edge264_cycle = $&cmp_clk_edge264_cycle"
echo "cmp_clk_edge265_cycle = $&cmp_clk_edge265_cycle"
echo "cmp_clk_edge266_cycle = $&cmp_clk_edge266_cycle"
.endc

.end
