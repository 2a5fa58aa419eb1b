* Beakion column: pixel, reset level, integration node, followers, ramp, comparator and logic
.subckt column VDD VSS CLK RST_N IREF SEL FGRST PLATE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID

* bias, pixel with its reset-level replica, and integration node
Xbias IREF VBN VCAS VDD VSS bias
Xpixel_replica COL PLATE SEL RST VCAS VRST VDD VSS pixel_replica
Xintegrator COL N1 VCAS PRE_B SMP_B HRST_B VDD VSS integrator

* signal and ramp paths, identical followers
Xsignal N1 VS VBN VDD VSS follower
Xramp VRAMP RRST_B RAMP_EN VBN VDD VSS ramp_gen
* stands in for the bank's ramp line and its 63 other followers (about 1.05 pF), so the
* standalone ramp falls at the bank's rate; alone, its step was 15% larger and ff read 14 codes
XCline VRAMP VSS cap_cmim w=26u l=26u
Xramp_follower VRAMP VR VBN VDD VSS follower
Xcomparator VS VR CMP_CLK CMP VDD VSS comparator

* logic and its drivers
* column_ctrl is the synthesised netlist in the power bench and a co-simulated model in the column bench
Xlogic CLK RST_N CMP FGRST cmp_clk_logic pre_logic smp_logic hrst_logic rrst_logic ramp_en_logic rst_logic
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID VDD VSS column_ctrl
Xdrive_cmp_clk CMP_CLK cmp_clk_logic VDD VSS sg13g2_buf_1
Xdrive_pre PRE_B pre_logic VDD VSS sg13g2_buf_1
Xdrive_smp SMP_B smp_logic VDD VSS sg13g2_buf_1
Xdrive_hrst HRST_B hrst_logic VDD VSS sg13g2_buf_1
Xdrive_rrst RRST_B rrst_logic VDD VSS sg13g2_buf_1
Xdrive_ramp_en RAMP_EN ramp_en_logic VDD VSS sg13g2_buf_1
Xdrive_rst RST rst_logic VDD VSS sg13g2_buf_1

* wire load estimates
Cwire_vs VS VSS 5f
Cwire_vr VR VSS 5f
Cwire_vbn VBN VSS 10f
Cwire_phases_pre PRE_B VSS 3f
Cwire_phases_smp SMP_B VSS 3f
Cwire_phases_hrst HRST_B VSS 3f
Cwire_phases_rrst RRST_B VSS 3f
Cwire_phases_ramp RAMP_EN VSS 3f
Cwire_rst RST VSS 3f
Cwire_cmp_clk CMP_CLK VSS 5f
.ends column
