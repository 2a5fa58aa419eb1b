Beakion ramp generator alone: linearity over codes 10 to 245, sampled once a cycle
.param vdd={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* sink bias, the mirror's 8u/8u reference diode at 1 uA
Iref vdd vbn 1u
XMREF vbn vbn vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* phases through kit buffers: reset to 200 ns, ramp released at 237.5 ns for 258 cycles
Vrst rst_in 0 pwl(0 0 200n 0 200.08n {vdd})
Ven en_in 0 pwl(0 0 237.5n 0 237.58n {vdd} 1527.5n {vdd} 1527.58n 0)
Xbuf_rst rrst_b rst_in vdd vss sg13g2_buf_1
Xbuf_en ramp_en en_in vdd vss sg13g2_buf_1

Xdut vramp rrst_b ramp_en vbn vdd vss ramp_gen

* ramp follower as the load, the follower's devices with its sink and filter capacitor
XMF vdd vramp vr vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMS vr vbn vss vss sg13_lv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCF vr vss cap_cmim w=3.2u l=3.2u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vramp) v(vr)
tran 5n 1530n 0 0.5n

* one sample a cycle from the release at 240 ns, code k at sample 48 + k
linearize v(vramp)
let y = v(vramp)[58,293]
let k = vector(236) + 10
let kk = mean(k*k) - mean(k)*mean(k)
let slope = (mean(k*y) - mean(k)*mean(y))/kk
let deviation = y - (mean(y) + slope*(k - mean(k)))
let step_mv = -slope*1e3
let inl_lsb = vecmax(abs(deviation))/abs(slope)
let vramp_10_mv = y[0]*1e3
let vramp_245_mv = y[235]*1e3
let span_mv = (y[0] - y[235])*1e3

echo "step_mv = $&step_mv"
echo "inl_lsb = $&inl_lsb"
echo "vramp_10_mv = $&vramp_10_mv"
echo "vramp_245_mv = $&vramp_245_mv"
echo "span_mv = $&span_mv"
.endc
.end
