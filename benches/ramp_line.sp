Beakion bank ramp line: the shared ramp at the near and far column, phase edges and column currents
.include circuits/bank_drivers.spice
.include benches/bank_lines.inc
.param vdd={vdd}

* bank supply and the rails to the far column
* The other columns' draw is lumped at the far end, which doubles its drop against a spread load:
* 1.4 mA from VDD to VSS and 0.2 mA into the quiet ground.
Vdd vdd 0 {vdd}
Xvdd_rail vdd vdd_far vdd_rail
Xvss_rail 0 vss_far vss_rail
Xagnd_rail 0 agnd_far agnd_rail
Idraw vdd_far vss_far 1.4m
Iquiet vdd agnd_far 0.2m

* current reference and its 64 column outputs
Iref vdd iref 1u
Xref iref vbn iout0 vbn_alone iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iother iout63 vdd 0 bias_ref
Vnear iout0 near_in 0
Vfar iout63 far_in 0

* the other 61 columns' bias diodes, as one device, which also bias the line's follower loads
XMother iother iother 0 0 sg13_lv_nmos w=8u l=8u m=61 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* near and far column: bias cell with a replica-like load, ramp follower with a comparator input
Xbias_near near_in vbn_near irep_near vdd 0 bias
Vrep_near irep_near rep_near 0
XRCn rep_near rep_near rcn 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRIn rcn rcn rsn 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRSn rsn vdd 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfol_near vramp vr_near vbn_near vdd 0 follower
XLPn vdd vr_near vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u

Xbias_far far_in vbn_far irep_far vdd_far agnd_far bias
Vrep_far irep_far rep_far 0
XRCf rep_far rep_far rcf agnd_far sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRIf rcf rcf rsf agnd_far sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRSf rsf vdd_far agnd_far agnd_far sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfol_far vramp_far vr_far vbn_far vdd_far agnd_far follower
XLPf vdd_far vr_far vdd_far vdd_far sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bank drivers, their inputs through kit buffers
* Ramp reset to 200 ns, ramp released at 237.5 ns for 258 cycles, reset again over cycles 264 to
* 311 (1560 to 1795 ns). Clock, count bus and phases toggle after the ramp, for their edges.
Vrrst_in rrst_src 0 pwl(0 0 200n 0 200.08n {vdd} 1560n {vdd} 1560.08n 0 1795n 0 1795.08n {vdd})
Ven_in en_src 0 pwl(0 0 237.5n 0 237.58n {vdd} 1527.5n {vdd} 1527.58n 0)
Vclk_in clk_src 0 pulse(0 {vdd} 1530n 50p 50p 2.45n 5n 14)
Vbus_in bus_src 0 pulse(0 {vdd} 1531.25n 50p 50p 4.95n 10n 7)
Vpre_in pre_src 0 pwl(0 {vdd} 1600n {vdd} 1600.05n 0 1620n 0 1620.05n {vdd})
Vsmp_in smp_src 0 pwl(0 {vdd} 1640n {vdd} 1640.05n 0 1660n 0 1660.05n {vdd})
Vhrst_in hrst_src 0 pwl(0 {vdd} 1680n {vdd} 1680.05n 0 1700n 0 1700.05n {vdd})
Vrst_in rst_src 0 pwl(0 0 1720n 0 1720.05n {vdd} 1740n {vdd} 1740.05n 0)
Xb_rrst rrst_in rrst_src vdd 0 sg13g2_buf_1
Xb_en en_in en_src vdd 0 sg13g2_buf_1
Xb_clk clk_in clk_src vdd 0 sg13g2_buf_1
Xb_bus0 bus_in0 bus_src vdd 0 sg13g2_buf_1
Xb_bus1 bus_in1 bus_src vdd 0 sg13g2_buf_1
Xb_bus2 bus_in2 bus_src vdd 0 sg13g2_buf_1
Xb_bus3 bus_in3 bus_src vdd 0 sg13g2_buf_1
Xb_bus4 bus_in4 bus_src vdd 0 sg13g2_buf_1
Xb_bus5 bus_in5 bus_src vdd 0 sg13g2_buf_1
Xb_bus6 bus_in6 bus_src vdd 0 sg13g2_buf_1
Xb_bus7 bus_in7 bus_src vdd 0 sg13g2_buf_1
Xb_pre pre_in pre_src vdd 0 sg13g2_buf_1
Xb_smp smp_in smp_src vdd 0 sg13g2_buf_1
Xb_hrst hrst_in hrst_src vdd 0 sg13g2_buf_1
Xb_rst rst_in rst_src vdd 0 sg13g2_buf_1
Xdrivers pre_in smp_in hrst_in rst_in clk_in rrst_in en_in bus_in0 bus_in1 bus_in2 bus_in3 bus_in4 bus_in5 bus_in6 bus_in7
+ pre_b smp_b hrst_b rst cmp_clk rrst_b ramp_en bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 vdd 0 bank_drivers

* shared lines with the other columns' loads
Xpre_line pre_b pre_far 0 pre_line
Xsmp_line smp_b smp_far 0 smp_line
Xhrst_line hrst_b hrst_far 0 hrst_line
Xrst_line rst rst_far 0 rst_line
Xclock_line cmp_clk clk_far 0 clock_line
Xbus_line0 bus0 bus_far0 0 bus_line
Xbus_line1 bus1 bus_far1 0 bus_line
Xbus_line2 bus2 bus_far2 0 bus_line
Xbus_line3 bus3 bus_far3 0 bus_line
Xbus_line4 bus4 bus_far4 0 bus_line
Xbus_line5 bus5 bus_far5 0 bus_line
Xbus_line6 bus6 bus_far6 0 bus_line
Xbus_line7 bus7 bus_far7 0 bus_line

* the ramp, on the bank's quiet ground, into the line
Xramp vramp rrst_b ramp_en vbn vdd 0 ramp_gen
Xline vramp vramp_far iother vdd 0 ramp_line

* a second ramp on the same phases with no line, for the line's share of the node, with a bias
* diode of its own so that it does not load the first one's
Xramp_alone vramp_alone rrst_b ramp_en vbn_alone vdd 0 ramp_gen
XMalone vbn_alone vbn_alone 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(vramp) v(vramp_far) v(vramp_alone) v(vr_near) v(vr_far) i(vnear) i(vfar) i(vrep_near) i(vrep_far)
+ v(pre_far) v(smp_far) v(hrst_far) v(rst_far) v(clk_far) v(bus_far0)
tran 5n 1850n 0 0.5n

* column currents, static, before the clock and phases start
meas tran inear avg i(vnear) from=1000n to=1500n
meas tran ifar avg i(vfar) from=1000n to=1500n
meas tran irep_n avg i(vrep_near) from=1000n to=1500n
meas tran irep_f avg i(vrep_far) from=1000n to=1500n
let iout_near_ua = inear*1e6
let iout_far_ua = ifar*1e6
let iout_far_near_pct = 100*abs(ifar/inear - 1)
let irep_near_na = irep_n*1e9
let irep_far_na = irep_f*1e9
let irep_far_near_pct = 100*abs(irep_f/irep_n - 1)
echo "iout_near_ua = $&iout_near_ua"
echo "iout_far_ua = $&iout_far_ua"
echo "iout_far_near_pct = $&iout_far_near_pct"
echo "irep_near_na = $&irep_near_na"
echo "irep_far_na = $&irep_far_na"
echo "irep_far_near_pct = $&irep_far_near_pct"

* edges at the far end, 10 to 90%, the slower of rise and fall
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran pre_fall trig v(pre_far) val=$&hi fall=1 targ v(pre_far) val=$&lo fall=1
meas tran pre_rise trig v(pre_far) val=$&lo rise=1 targ v(pre_far) val=$&hi rise=1
meas tran smp_fall trig v(smp_far) val=$&hi fall=1 targ v(smp_far) val=$&lo fall=1
meas tran smp_rise trig v(smp_far) val=$&lo rise=1 targ v(smp_far) val=$&hi rise=1
meas tran hrst_fall trig v(hrst_far) val=$&hi fall=1 targ v(hrst_far) val=$&lo fall=1
meas tran hrst_rise trig v(hrst_far) val=$&lo rise=1 targ v(hrst_far) val=$&hi rise=1
meas tran rst_rise trig v(rst_far) val=$&lo rise=1 targ v(rst_far) val=$&hi rise=1
meas tran rst_fall trig v(rst_far) val=$&hi fall=1 targ v(rst_far) val=$&lo fall=1
meas tran clk_rise trig v(clk_far) val=$&lo rise=5 targ v(clk_far) val=$&hi rise=5
meas tran clk_fall trig v(clk_far) val=$&hi fall=5 targ v(clk_far) val=$&lo fall=5
meas tran bus_rise trig v(bus_far0) val=$&lo rise=3 targ v(bus_far0) val=$&hi rise=3
meas tran bus_fall trig v(bus_far0) val=$&hi fall=3 targ v(bus_far0) val=$&lo fall=3
let pre_edge_ns = max(pre_rise, pre_fall)*1e9
let smp_edge_ns = max(smp_rise, smp_fall)*1e9
let hrst_edge_ns = max(hrst_rise, hrst_fall)*1e9
let rst_edge_ns = max(rst_rise, rst_fall)*1e9
let clock_edge_ns = max(clk_rise, clk_fall)*1e9
let bus_edge_ns = max(bus_rise, bus_fall)*1e9
let phase_edge_ns = max(max(max(pre_edge_ns, smp_edge_ns), max(hrst_edge_ns, rst_edge_ns)), clock_edge_ns)
echo "pre_edge_ns = $&pre_edge_ns"
echo "smp_edge_ns = $&smp_edge_ns"
echo "hrst_edge_ns = $&hrst_edge_ns"
echo "rst_edge_ns = $&rst_edge_ns"
echo "clock_edge_ns = $&clock_edge_ns"
echo "bus_edge_ns = $&bus_edge_ns"
echo "phase_edge_ns = $&phase_edge_ns"

* reset of the far end from cycle 264: time to come within 0.5 mV of VDD, and the error at cycle 311
let settled = v(vdd)[0] - 0.5m
meas tran treset when v(vramp_far)=$&settled rise=1 from=1560n
let reset_settle_ns = (treset - 1560n)*1e9
meas tran vend find v(vramp_far) at=1794n
let reset_error_uv = abs(v(vdd)[0] - vend)*1e6
echo "reset_settle_ns = $&reset_settle_ns"
echo "reset_error_uv = $&reset_error_uv"

* one sample a cycle from the release at 240 ns, code k at sample 48 + k, codes 10 to 245
linearize v(vramp) v(vramp_far) v(vramp_alone)
let k = vector(236) + 10
let kk = mean(k*k) - mean(k)*mean(k)
let far = v(vramp_far)[58,293]
let near = v(vramp)[58,293]
let alone = v(vramp_alone)[58,293]
let slope_far = (mean(k*far) - mean(k)*mean(far))/kk
let slope_near = (mean(k*near) - mean(k)*mean(near))/kk
let slope_alone = (mean(k*alone) - mean(k)*mean(alone))/kk
let deviation = far - (mean(far) + slope_far*(k - mean(k)))
let inl_far_lsb = vecmax(abs(deviation))/abs(slope_far)
let far_near_lsb = vecmax(abs(far - near))/abs(slope_far)
let step_far_mv = -slope_far*1e3
let step_near_mv = -slope_near*1e3
let vramp_10_mv = far[0]*1e3
let line_share = 1 - slope_far/slope_alone
let mim_share_wcs_pct = 100*line_share*0.1/1.1
let mim_share_bcs_pct = 100*line_share*0.1/0.9
echo "step_far_mv = $&step_far_mv"
echo "step_near_mv = $&step_near_mv"
echo "vramp_10_mv = $&vramp_10_mv"
echo "inl_far_lsb = $&inl_far_lsb"
echo "far_near_lsb = $&far_near_lsb"
echo "line_share = $&line_share"
echo "mim_share_wcs_pct = $&mim_share_wcs_pct"
echo "mim_share_bcs_pct = $&mim_share_bcs_pct"
.endc
.end
