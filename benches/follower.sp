follower: gain, V_GS, headroom, settling and noise with a comparator load
.param vdd={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias and its replica-like load
Iref vdd iref 1u
Xbias iref vbn irep vdd vss bias
XRC irep irep rc vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRI rc rc rs vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRS rs vdd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* held input: 0.6 V, a sweep to VDD, then 5 mV steps at 0.9 V
Vsrc src 0 pwl(0 0.6 0.5u 0.6 2.5u {vdd} 3u {vdd} 3.05u 0.9 3.5u 0.9 3.5001u 0.895 4u 0.895 4.0001u 0.9 4.5u 0.9)
Rsrc src in 1k
Vfol vddf 0 {vdd}
Xfol in out vbn vddf vss follower

* comparator input device and wire as the load
XLP vddf out vddf vddf sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cload out vss 3f

* copy with its source follower off, for the sink's own drain sweep
* It has a bias of its own because its sink's gate on the shared VBN raised the output noise
* by 4%. OUT is swept through a small kit resistor and read as a node, so the drop across the
* resistor stays out of the knee.
Iref2 vdd iref2 1u
Xbias2 iref2 vbn2 vdd vdd vss bias
Vsweep sweep 0 0.5
XRsweep sweep outc vss rppd w=0.5u l=0.5u
Xcopy vss outc vbn2 vdd vss follower

* noise copy at a static 0.9 V input
Vinn inn 0 0.9 ac 1
Xfn inn outn vbn vdd vss follower
XLPn vdd outn vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cloadn outn vss 3f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(in) v(out) i(vfol) v(outc) i(vsweep)
tran 0.5n 4.5u

* headroom at IN = 0.6 V
meas tran vin06 avg v(in) from=0.4u to=0.5u
meas tran vout06 avg v(out) from=0.4u to=0.5u
meas tran ifol06 avg i(vfol) from=0.4u to=0.5u
let vgs_mv = (vin06-vout06)*1e3
let sink_vds_mv = vout06*1e3
let ifol_06_ua = -ifol06*1e6

* transfer over the sweep
meas tran ta when v(in)=0.7 rise=1
meas tran tb when v(in)=0.8 rise=1
meas tran tc when v(in)=1.0 rise=1
let vtop = v(vdd)[0]-0.05
meas tran td when v(in)=$&vtop rise=1
meas tran outa find v(out) at=ta
meas tran outb find v(out) at=tb
meas tran outc find v(out) at=tc
meas tran outd find v(out) at=td
let gain_low = (outb-outa)/0.1
let gain = (outc-outb)/0.2
let gain_high = (outd-outc)/(vtop-1.0)
meas tran vouttop avg v(out) from=2.9u to=3u
let out_min_mv = vout06*1e3
let out_max_mv = vouttop*1e3
meas tran vgstop avg v(in) from=2.9u to=3u
let vgs_top_mv = (vgstop-vouttop)*1e3

* supply current at 0.9 V, for two followers
meas tran ifol09 avg i(vfol) from=3.3u to=3.5u
let ifol_09_ua = -ifol09*1e6
let power_two_uw = -2*ifol09*v(vdd)[0]*1e6

* settling of OUT after a 5 mV step down, then up, to 0.1 mV
meas tran ofall avg v(out) from=3.9u to=4u
meas tran orise avg v(out) from=4.4u to=4.5u
let thf = ofall+0.1m
let thr = orise-0.1m
meas tran tsf when v(out)=$&thf fall=last from=3.5u to=4u
meas tran tsr when v(out)=$&thr rise=last from=4u to=4.5u
let settle_fall_ns = (tsf-3.5u)*1e9
let settle_rise_ns = (tsr-4u)*1e9

echo "vgs_mv = $&vgs_mv"
echo "sink_vds_mv = $&sink_vds_mv"
echo "ifol_06_ua = $&ifol_06_ua"
echo "gain_low = $&gain_low"
echo "gain = $&gain"
echo "gain_high = $&gain_high"
echo "out_min_mv = $&out_min_mv"
echo "out_max_mv = $&out_max_mv"
echo "vgs_top_mv = $&vgs_top_mv"
echo "ifol_09_ua = $&ifol_09_ua"
echo "power_two_uw = $&power_two_uw"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_rise_ns = $&settle_rise_ns"

* sink's saturation knee from the copy's drain sweep
* The lv sink keeps rising by about 30%/V above its knee, so we take the straight line through
* the saturated part (0.3 V and 0.5 V) and find the lowest drain voltage within 2% of that line.
dc Vsweep 0 0.6 2m
let isink = -i(vsweep)
meas dc isink_low find isink when v(outc)=0.3
meas dc isink_high find isink when v(outc)=0.5
let slope = (isink_high - isink_low)/0.2
let saturated = isink_low + slope*(v(outc) - 0.3)
let ratio = isink/saturated
meas dc vknee find v(outc) when ratio=0.98 cross=1
let sink_vdsat_mv = vknee*1e3
let headroom_mv = tran1.vgs_mv + sink_vdsat_mv
let sink_margin_mv = tran1.sink_vds_mv - sink_vdsat_mv
echo "sink_vdsat_mv = $&sink_vdsat_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "headroom_mv = $&headroom_mv"

* output noise, sparse solver
delete all
option sparse
noise v(outn) vinn dec 20 1k 1g
setplot noise2
let noise_uv_rms = onoise_total*1e6
echo "noise_uv_rms = $&noise_uv_rms"
.endc
.end
