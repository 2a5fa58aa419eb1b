Beakion pixel with replica: pixel current over I_REP with the floating gate held at VRST
.param vdd={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* I_REP as the bias mirror delivers it: a bench 30 nA into one self-cascoded PMOS unit pair of
* the mirror, copied 1:1 into VCAS
Iref_rep ref vss 30n
XMPd pd ref vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPc ref ref pd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPr pr ref vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPs irep ref pr vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vrep irep vcas 0

Xdut col plate sel rst vcas vrst vdd vss pixel_replica

* row selected, and reset held on so that FG sits at VRST without MN2's release step
Vsel_in sel_in 0 {vdd}
Vrst_in rst_in 0 {vdd}
Xbuf_sel sel sel_in vdd vss sg13g2_buf_1
Xbuf_rst rst rst_in vdd vss sg13g2_buf_1

* stands in for the integration node's cascode MC, with N0 near VDD
XMC n0 vcas col vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vpix vdd n0 0

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vpix) i(vrep) v(col) v(vrst) v(vcas) v(plate)
tran 2n 3u

meas tran ipix avg i(vpix) from=2.5u to=3u
meas tran irep avg i(vrep) from=2.5u to=3u
meas tran vcol avg v(col) from=2.5u to=3u
meas tran vrst avg v(vrst) from=2.5u to=3u

let current_ratio = ipix / irep
let ipix_na = ipix * 1e9
let irep_na = irep * 1e9
let vcol_mv = vcol * 1e3
let vrst_mv = vrst * 1e3
echo "current_ratio = $&current_ratio"
echo "ipix_na = $&ipix_na"
echo "irep_na = $&irep_na"
echo "vcol_mv = $&vcol_mv"
echo "vrst_mv = $&vrst_mv"
.endc
.end
