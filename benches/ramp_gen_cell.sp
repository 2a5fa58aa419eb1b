Beakion ramp generator alone: linearity over codes 10 to 245 at the far end of a bank's ramp line
.param vdd={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* sink bias, the column bias cell's 8u/8u reference diode at 1 uA
Iref vdd vbn 1u
XMREF vbn vbn vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* the followers' sinks on a diode of their own, because 64 sinks' gate current would pull VBN
Iref_load vdd vbl 1u
XMREFL vbl vbl vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* phases through kit buffers: reset to 200 ns, ramp released at 237.5 ns for 258 cycles
Vrst rst_in 0 pwl(0 0 200n 0 200.08n {vdd})
Ven en_in 0 pwl(0 0 237.5n 0 237.58n {vdd} 1527.5n {vdd} 1527.58n 0)
Xbuf_rst rrst_b rst_in vdd vss sg13g2_buf_2
Xbuf_en ramp_en en_in vdd vss sg13g2_buf_1

Xdut vramp rrst_b ramp_en vbn vdd vss ramp_gen

* ramp line, Metal3 0.5 um wide over 0.64 mm in four segments (wire estimate, plain R and C: 0.088
* ohm/sq, 0.186 fF/um), with 64 followers' devices and filter capacitors lumped at the segment
* ends (8, 16, 16, 16 and 8 columns) and 1 fF of stub a column
R1 vramp n1 28.15
R2 n1 n2 28.15
R3 n2 n3 28.15
R4 n3 far 28.15
C0 vramp vss 22.9f
C1 n1 vss 45.7f
C2 n2 vss 45.7f
C3 n3 vss 45.7f
C4 far vss 22.9f
XMF0 vdd vramp vr0 vss sg13_lv_nmos w=8u l=1u m=8 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMS0 vr0 vbl vss vss sg13_lv_nmos w=8u l=10u m=8 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCF0 vr0 vss cap_cmim w=3.2u l=3.2u m=8
XMF1 vdd n1 vr1 vss sg13_lv_nmos w=8u l=1u m=16 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMS1 vr1 vbl vss vss sg13_lv_nmos w=8u l=10u m=16 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCF1 vr1 vss cap_cmim w=3.2u l=3.2u m=16
XMF2 vdd n2 vr2 vss sg13_lv_nmos w=8u l=1u m=16 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMS2 vr2 vbl vss vss sg13_lv_nmos w=8u l=10u m=16 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCF2 vr2 vss cap_cmim w=3.2u l=3.2u m=16
XMF3 vdd n3 vr3 vss sg13_lv_nmos w=8u l=1u m=16 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMS3 vr3 vbl vss vss sg13_lv_nmos w=8u l=10u m=16 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCF3 vr3 vss cap_cmim w=3.2u l=3.2u m=16
XMF4 vdd far vr4 vss sg13_lv_nmos w=8u l=1u m=8 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMS4 vr4 vbl vss vss sg13_lv_nmos w=8u l=10u m=8 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCF4 vr4 vss cap_cmim w=3.2u l=3.2u m=8

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(far)
tran 5n 1530n 0 0.5n

* one sample a cycle from the release at 240 ns, code k at sample 48 + k
linearize v(far)
let y = v(far)[58,293]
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
