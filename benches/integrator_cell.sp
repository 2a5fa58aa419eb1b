Beakion integration node alone: N1 step over one integration window with a pixel-like 28 nA sink
.param vdd={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* pixel-like sink and cascode bias
* The sink copies a 28 nA diode at V_DS = V_GS, so its current follows the corner as the pixel's does.
Ipix vdd vcas 28n
XMCB vcas vcas pgate vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD pgate pgate vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP col pgate vss vss sg13_lv_nmos w=1u l=4u as=0.2p ad=0.34p ps=1.4u pd=2.68u

Xdut col n1 vcas pre_b smp_b hrst_b vdd vss integrator

* follower input on N1, with its 1 uA sink
Iref vdd vbn 1u
XMREF vbn vbn vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMF vdd n1 vs vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMS vs vbn vss vss sg13_lv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCF vs vss cap_cmim w=3.2u l=3.2u

* phases
Vpre pre_in 0 PULSE({vdd} 0 40n 100p 100p 40n 1600n)
Vhrst hrst_in 0 PULSE({vdd} 0 1320n 100p 100p 40n 1600n)
Vsmp smp_in 0 PULSE({vdd} 0 1400n 100p 100p 200n 1600n)
Xbuf_pre pre_b pre_in vdd vss sg13g2_buf_1
Xbuf_hrst hrst_b hrst_in vdd vss sg13g2_buf_1
Xbuf_smp smp_b smp_in vdd vss sg13g2_buf_1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(n1) v(col) v(xdut.n0)
tran 0.5n 1700n

* N1 just after its reset, and held after S0 opens
meas tran n1_reset find v(n1) at=1390n
meas tran n1_held find v(n1) at=1690n
let dv1_mv = (n1_reset - n1_held) * 1000

* cascode headroom, lowest just before S0 closes
let headroom = v(xdut.n0) - v(col)
meas tran headroom_min min headroom from=100n to=1600n
let n0_headroom_mv = headroom_min * 1000

echo "dv1_mv = $&dv1_mv"
echo "n0_headroom_mv = $&n0_headroom_mv"
.endc
.end
