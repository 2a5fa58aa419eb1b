Beakion follower alone: headroom at the lowest held level, V_GS at 0.60 V plus the sink's knee from a drain sweep
.param vdd={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* sink bias, the mirror's 8u/8u reference diode at 1 uA
* A stand-in, so that the row judges the follower alone.
Iref vdd vbn 1u
XMREF vbn vbn vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* held input at 0.60 V through about 3 kOhm, on a hold-sized capacitor
Vsrc src 0 0.6
XRsrc src in vss rppd w=0.5u l=5.6u
XChold in vss cap_cmim w=7.9u l=7.9u
Vfol vddf 0 {vdd}
Xdut in out vbn vddf vss follower

* comparator inputs and wire as the load
XLP vddf out vddf vddf sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XLN vss out vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwire_out out vss 3f

* copy with its source follower off, for the sink's own drain sweep
* OUT is swept through a small kit resistor and read as a node, so the drop across the
* resistor stays out of the knee.
Vsweep sweep 0 0.5
XRsweep sweep outc vss rppd w=0.5u l=0.5u
Xcopy vss outc vbn vdd vss follower

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(in) v(out) v(outc) i(vsweep) i(vfol)
dc Vsweep 0 0.6 2m

* follower at the held level
meas dc vin find v(in) at=0.5
meas dc vout find v(out) at=0.5
let vgs_mv = (vin - vout)*1e3
let out_mv = vout*1e3

* sink's saturation knee
* The lv sink keeps rising by about 30%/V above its knee, so a knee taken against the current
* at one drain voltage would measure that slope instead. We take the straight line through the
* saturated part (0.3 V and 0.5 V) and find the lowest drain voltage within 2% of that line.
let isink = -i(vsweep)
meas dc isink_low find isink when v(outc)=0.3
meas dc isink_high find isink when v(outc)=0.5
let slope = (isink_high - isink_low)/0.2
let saturated = isink_low + slope*(v(outc) - 0.3)
let ratio = isink/saturated
meas dc vknee find v(outc) when ratio=0.98 cross=1
let sink_knee_mv = vknee*1e3
let headroom_mv = vgs_mv + sink_knee_mv
let sink_margin_mv = out_mv - sink_knee_mv

* follower current at the held level
meas dc ifol find i(vfol) at=0.5
let ifol_ua = -ifol*1e6

echo "vgs_mv = $&vgs_mv"
echo "out_mv = $&out_mv"
echo "ifol_ua = $&ifol_ua"
echo "sink_knee_mv = $&sink_knee_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "headroom_mv = $&headroom_mv"
.endc
.end
