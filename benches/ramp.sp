ramp generator: slope, span, linearity, reset and leakage, with the ramp follower
.include benches/bank_lines.inc
.param vdd={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias and its replica-like load
Iref vdd iref 1u
Xbias iref vbn irep vdd vss bias
Vrep irep rep 0
XRC rep rep rc vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRI rc rc rs vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRS rs vdd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phases through kit buffers: reset to 200 ns, ramp from 237.5 ns for 258 cycles,
* reset again from 1570 ns for 47 cycles
Vrst rst_in 0 pwl(0 0 200n 0 200.08n {vdd} 1570n {vdd} 1570.08n 0 1805n 0 1805.08n {vdd})
Ven en_in 0 pwl(0 0 237.5n 0 237.58n {vdd} 1527.5n {vdd} 1527.58n 0)
Xbuf_rst rrst_b rst_in vdd vss sg13g2_buf_1
Xbuf_en ramp_en en_in vdd vss sg13g2_buf_1

* ramp under test, with a supply of its own for the VDD pin's current during the ramp
Vddr vddr 0 {vdd}
Xramp vramp_near rrst_b ramp_en vbn vddr vss ramp_gen
* the bank's ramp line to the far column, its 63 followers biased as bias_ref biases them
Xline vramp_near vramp vbn_others vdd vss ramp_line
Iothers vdd vbn_others 63u
XMothers vbn_others vbn_others vss vss sg13_lv_nmos w=8u l=8u m=63 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ramp follower and its comparator load
Xfr vramp vr vbn vdd vss follower
XLP vdd vr vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cload vr vss 3f

* sink current with VRAMP held at the top, middle and bottom of the span, then at 0.55 V
Xbuf_hr rrst_bh vdd vdd vss sg13g2_buf_1
Xbuf_he ramp_enh vdd vdd vss sg13g2_buf_1
Vhold vh 0 pwl(0 {vdd} 400n {vdd} 410n {vdd-0.225} 800n {vdd-0.225} 810n {vdd-0.45} 1200n {vdd-0.45} 1210n 0.55 1850n 0.55)
Xhold vh rrst_bh ramp_enh vbn vdd vss ramp_gen

* leakage onto VRAMP: a copy with the sink dumped, the reset released, and VRAMP held at the
* middle of each third of the span
* An extracted cell has no device left to probe, and during the ramp the dump device, the sink and
* the reset switch all meet VRAMP through the closed switch. With the switch open, the reset switch
* and the open switch are the only paths onto VRAMP, both off PMOS from VDD, so this is an upper
* bound on the ramp's own leakage.
Xbuf_rl rrst_bl rst_in vdd vss sg13g2_buf_1
Xbuf_el ramp_enl vss vdd vss sg13g2_buf_1
Vleak vl 0 pwl(0 {vdd} 240n {vdd} 250n {vdd-0.085} 650n {vdd-0.085} 660n {vdd-0.255} 1060n {vdd-0.255} 1070n {vdd-0.425} 1520n {vdd-0.425} 1560n {vdd})
Xleak vl rrst_bl ramp_enl vbn vdd vss ramp_gen

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(vramp) v(vr) v(vh) i(vrep) i(vhold) i(vddr) i(vleak)
tran 5n 1850n 0 0.5n

* currents and leakage
meas tran irep_avg avg i(vrep) from=240n to=1520n
meas tran iramp_top avg i(vhold) from=300n to=400n
meas tran iramp_avg avg i(vhold) from=700n to=800n
meas tran iramp_bottom avg i(vhold) from=1100n to=1200n
meas tran iramp_055 avg i(vhold) from=1750n to=1850n
meas tran ileak_top avg i(vleak) from=300n to=650n
meas tran ileak_mid avg i(vleak) from=710n to=1060n
meas tran ileak_bottom avg i(vleak) from=1120n to=1520n
meas tran iddr avg i(vddr) from=300n to=1520n
let iramp_na = -iramp_avg*1e9
let irep_na = irep_avg*1e9
let irep_over_iramp = -irep_avg/iramp_avg
let iramp_span_pct = 100*(iramp_top-iramp_bottom)/iramp_avg
let iramp_055_pct = 100*(iramp_055-iramp_avg)/iramp_avg
let ileak = (ileak_top + ileak_mid + ileak_bottom)/3
let vramp_leak_pa = abs(ileak)*1e12
let vramp_leak_pct = -100*abs(ileak)/iramp_avg
let ramp_vdd_na = -iddr*1e9

* reset: VRAMP against VDD at the end of the 235 ns reset
meas tran vend find v(vramp) at=1804n
meas tran vlow find v(vramp) at=1530n
let reset_error_mv = (v(vdd)[0]-vend)*1e3
let thr = v(vdd)[0]-1m
meas tran treset when v(vramp)=$&thr rise=1 from=1570n
let reset_settle_ns = (treset-1570n)*1e9

echo "iramp_na = $&iramp_na"
echo "iramp_span_pct = $&iramp_span_pct"
echo "iramp_055_pct = $&iramp_055_pct"
echo "irep_na = $&irep_na"
echo "irep_over_iramp = $&irep_over_iramp"
echo "reset_error_mv = $&reset_error_mv"
echo "reset_settle_ns = $&reset_settle_ns"
echo "vramp_leak_pa = $&vramp_leak_pa"
echo "vramp_leak_pct = $&vramp_leak_pct"
echo "ramp_vdd_na = $&ramp_vdd_na"

* ramp sampled once a cycle over 256 counts from the release at 240 ns
linearize v(vramp) v(vr)
let y = v(vramp)[48,304]
let z = v(vr)[48,304]
let k = vector(257)
let kk = mean(k*k)-mean(k)*mean(k)
let sy = (mean(k*y)-mean(k)*mean(y))/kk
let sz = (mean(k*z)-mean(k)*mean(z))/kk
let ey = y-(mean(y)+sy*(k-mean(k)))
let ez = z-(mean(z)+sz*(k-mean(k)))
let ramp_span_v = y[0]-y[256]
let ramp_lsb_mv = -sy*1e3
let ramp_slope_v_per_us = sy/5n*1e-6
let ramp_inl_pct = 100*vecmax(abs(ey))/ramp_span_v
let vr_span_v = z[0]-z[256]
let vr_inl_pct = 100*vecmax(abs(ez))/vr_span_v
let vramp_start_mv = y[0]*1e3
let vramp_end_mv = y[256]*1e3
let vr_start_mv = z[0]*1e3

echo "ramp_slope_v_per_us = $&ramp_slope_v_per_us"
echo "ramp_span_v = $&ramp_span_v"
echo "ramp_lsb_mv = $&ramp_lsb_mv"
echo "ramp_inl_pct = $&ramp_inl_pct"
echo "vramp_start_mv = $&vramp_start_mv"
echo "vramp_end_mv = $&vramp_end_mv"
echo "vr_start_mv = $&vr_start_mv"
echo "vr_span_v = $&vr_span_v"
echo "vr_inl_pct = $&vr_inl_pct"
.endc
.end
