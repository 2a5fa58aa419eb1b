Beakion bank current reference alone: spread of the 64 column currents over IREF
.param vdd={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* 1 uA reference, read through its own series source
Iref vdd iref_in 1u
Viref iref_in iref 0
Xdut iref vbn out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30 out31 out32 out33 out34 out35 out36 out37 out38 out39 out40 out41 out42 out43 out44 out45 out46 out47 out48 out49 out50 out51 out52 out53 out54 out55 out56 out57 out58 out59 out60 out61 out62 out63 vdd vss bias_ref

* each output into a column's 8u/8u reference diode, read through a series source
* The diodes' grounds step from 0 to 30 mV across the bank, the rail difference the outputs must stand.
Vm0 out0 in0 0
XMD0 in0 in0 g0 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg0 g0 0 0
Vm1 out1 in1 0
XMD1 in1 in1 g1 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg1 g1 0 0.00047619
Vm2 out2 in2 0
XMD2 in2 in2 g2 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg2 g2 0 0.00095238
Vm3 out3 in3 0
XMD3 in3 in3 g3 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg3 g3 0 0.0014286
Vm4 out4 in4 0
XMD4 in4 in4 g4 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg4 g4 0 0.0019048
Vm5 out5 in5 0
XMD5 in5 in5 g5 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg5 g5 0 0.002381
Vm6 out6 in6 0
XMD6 in6 in6 g6 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg6 g6 0 0.0028571
Vm7 out7 in7 0
XMD7 in7 in7 g7 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg7 g7 0 0.0033333
Vm8 out8 in8 0
XMD8 in8 in8 g8 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg8 g8 0 0.0038095
Vm9 out9 in9 0
XMD9 in9 in9 g9 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg9 g9 0 0.0042857
Vm10 out10 in10 0
XMD10 in10 in10 g10 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg10 g10 0 0.0047619
Vm11 out11 in11 0
XMD11 in11 in11 g11 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg11 g11 0 0.0052381
Vm12 out12 in12 0
XMD12 in12 in12 g12 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg12 g12 0 0.0057143
Vm13 out13 in13 0
XMD13 in13 in13 g13 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg13 g13 0 0.0061905
Vm14 out14 in14 0
XMD14 in14 in14 g14 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg14 g14 0 0.0066667
Vm15 out15 in15 0
XMD15 in15 in15 g15 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg15 g15 0 0.0071429
Vm16 out16 in16 0
XMD16 in16 in16 g16 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg16 g16 0 0.007619
Vm17 out17 in17 0
XMD17 in17 in17 g17 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg17 g17 0 0.0080952
Vm18 out18 in18 0
XMD18 in18 in18 g18 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg18 g18 0 0.0085714
Vm19 out19 in19 0
XMD19 in19 in19 g19 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg19 g19 0 0.0090476
Vm20 out20 in20 0
XMD20 in20 in20 g20 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg20 g20 0 0.0095238
Vm21 out21 in21 0
XMD21 in21 in21 g21 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg21 g21 0 0.01
Vm22 out22 in22 0
XMD22 in22 in22 g22 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg22 g22 0 0.010476
Vm23 out23 in23 0
XMD23 in23 in23 g23 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg23 g23 0 0.010952
Vm24 out24 in24 0
XMD24 in24 in24 g24 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg24 g24 0 0.011429
Vm25 out25 in25 0
XMD25 in25 in25 g25 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg25 g25 0 0.011905
Vm26 out26 in26 0
XMD26 in26 in26 g26 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg26 g26 0 0.012381
Vm27 out27 in27 0
XMD27 in27 in27 g27 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg27 g27 0 0.012857
Vm28 out28 in28 0
XMD28 in28 in28 g28 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg28 g28 0 0.013333
Vm29 out29 in29 0
XMD29 in29 in29 g29 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg29 g29 0 0.01381
Vm30 out30 in30 0
XMD30 in30 in30 g30 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg30 g30 0 0.014286
Vm31 out31 in31 0
XMD31 in31 in31 g31 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg31 g31 0 0.014762
Vm32 out32 in32 0
XMD32 in32 in32 g32 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg32 g32 0 0.015238
Vm33 out33 in33 0
XMD33 in33 in33 g33 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg33 g33 0 0.015714
Vm34 out34 in34 0
XMD34 in34 in34 g34 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg34 g34 0 0.01619
Vm35 out35 in35 0
XMD35 in35 in35 g35 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg35 g35 0 0.016667
Vm36 out36 in36 0
XMD36 in36 in36 g36 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg36 g36 0 0.017143
Vm37 out37 in37 0
XMD37 in37 in37 g37 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg37 g37 0 0.017619
Vm38 out38 in38 0
XMD38 in38 in38 g38 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg38 g38 0 0.018095
Vm39 out39 in39 0
XMD39 in39 in39 g39 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg39 g39 0 0.018571
Vm40 out40 in40 0
XMD40 in40 in40 g40 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg40 g40 0 0.019048
Vm41 out41 in41 0
XMD41 in41 in41 g41 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg41 g41 0 0.019524
Vm42 out42 in42 0
XMD42 in42 in42 g42 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg42 g42 0 0.02
Vm43 out43 in43 0
XMD43 in43 in43 g43 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg43 g43 0 0.020476
Vm44 out44 in44 0
XMD44 in44 in44 g44 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg44 g44 0 0.020952
Vm45 out45 in45 0
XMD45 in45 in45 g45 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg45 g45 0 0.021429
Vm46 out46 in46 0
XMD46 in46 in46 g46 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg46 g46 0 0.021905
Vm47 out47 in47 0
XMD47 in47 in47 g47 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg47 g47 0 0.022381
Vm48 out48 in48 0
XMD48 in48 in48 g48 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg48 g48 0 0.022857
Vm49 out49 in49 0
XMD49 in49 in49 g49 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg49 g49 0 0.023333
Vm50 out50 in50 0
XMD50 in50 in50 g50 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg50 g50 0 0.02381
Vm51 out51 in51 0
XMD51 in51 in51 g51 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg51 g51 0 0.024286
Vm52 out52 in52 0
XMD52 in52 in52 g52 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg52 g52 0 0.024762
Vm53 out53 in53 0
XMD53 in53 in53 g53 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg53 g53 0 0.025238
Vm54 out54 in54 0
XMD54 in54 in54 g54 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg54 g54 0 0.025714
Vm55 out55 in55 0
XMD55 in55 in55 g55 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg55 g55 0 0.02619
Vm56 out56 in56 0
XMD56 in56 in56 g56 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg56 g56 0 0.026667
Vm57 out57 in57 0
XMD57 in57 in57 g57 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg57 g57 0 0.027143
Vm58 out58 in58 0
XMD58 in58 in58 g58 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg58 g58 0 0.027619
Vm59 out59 in59 0
XMD59 in59 in59 g59 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg59 g59 0 0.028095
Vm60 out60 in60 0
XMD60 in60 in60 g60 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg60 g60 0 0.028571
Vm61 out61 in61 0
XMD61 in61 in61 g61 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg61 g61 0 0.029048
Vm62 out62 in62 0
XMD62 in62 in62 g62 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg62 g62 0 0.029524
Vm63 out63 in63 0
XMD63 in63 in63 g63 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Vg63 g63 0 0.03

* the ramp's copy loads VBN with the gates of 29 sink units
XMLOAD nl vbn vss vss sg13_lv_nmos w=2u l=14u m=29 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vl nl 0 0.3

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(viref) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15) i(vm16) i(vm17) i(vm18) i(vm19) i(vm20) i(vm21) i(vm22) i(vm23) i(vm24) i(vm25) i(vm26) i(vm27) i(vm28) i(vm29) i(vm30) i(vm31) i(vm32) i(vm33) i(vm34) i(vm35) i(vm36) i(vm37) i(vm38) i(vm39) i(vm40) i(vm41) i(vm42) i(vm43) i(vm44) i(vm45) i(vm46) i(vm47) i(vm48) i(vm49) i(vm50) i(vm51) i(vm52) i(vm53) i(vm54) i(vm55) i(vm56) i(vm57) i(vm58) i(vm59) i(vm60) i(vm61) i(vm62) i(vm63) v(vbn)
tran 5n 2u
meas tran iref_avg avg i(viref) from=1.5u to=2u
meas tran i0 avg i(vm0) from=1.5u to=2u
meas tran i1 avg i(vm1) from=1.5u to=2u
meas tran i2 avg i(vm2) from=1.5u to=2u
meas tran i3 avg i(vm3) from=1.5u to=2u
meas tran i4 avg i(vm4) from=1.5u to=2u
meas tran i5 avg i(vm5) from=1.5u to=2u
meas tran i6 avg i(vm6) from=1.5u to=2u
meas tran i7 avg i(vm7) from=1.5u to=2u
meas tran i8 avg i(vm8) from=1.5u to=2u
meas tran i9 avg i(vm9) from=1.5u to=2u
meas tran i10 avg i(vm10) from=1.5u to=2u
meas tran i11 avg i(vm11) from=1.5u to=2u
meas tran i12 avg i(vm12) from=1.5u to=2u
meas tran i13 avg i(vm13) from=1.5u to=2u
meas tran i14 avg i(vm14) from=1.5u to=2u
meas tran i15 avg i(vm15) from=1.5u to=2u
meas tran i16 avg i(vm16) from=1.5u to=2u
meas tran i17 avg i(vm17) from=1.5u to=2u
meas tran i18 avg i(vm18) from=1.5u to=2u
meas tran i19 avg i(vm19) from=1.5u to=2u
meas tran i20 avg i(vm20) from=1.5u to=2u
meas tran i21 avg i(vm21) from=1.5u to=2u
meas tran i22 avg i(vm22) from=1.5u to=2u
meas tran i23 avg i(vm23) from=1.5u to=2u
meas tran i24 avg i(vm24) from=1.5u to=2u
meas tran i25 avg i(vm25) from=1.5u to=2u
meas tran i26 avg i(vm26) from=1.5u to=2u
meas tran i27 avg i(vm27) from=1.5u to=2u
meas tran i28 avg i(vm28) from=1.5u to=2u
meas tran i29 avg i(vm29) from=1.5u to=2u
meas tran i30 avg i(vm30) from=1.5u to=2u
meas tran i31 avg i(vm31) from=1.5u to=2u
meas tran i32 avg i(vm32) from=1.5u to=2u
meas tran i33 avg i(vm33) from=1.5u to=2u
meas tran i34 avg i(vm34) from=1.5u to=2u
meas tran i35 avg i(vm35) from=1.5u to=2u
meas tran i36 avg i(vm36) from=1.5u to=2u
meas tran i37 avg i(vm37) from=1.5u to=2u
meas tran i38 avg i(vm38) from=1.5u to=2u
meas tran i39 avg i(vm39) from=1.5u to=2u
meas tran i40 avg i(vm40) from=1.5u to=2u
meas tran i41 avg i(vm41) from=1.5u to=2u
meas tran i42 avg i(vm42) from=1.5u to=2u
meas tran i43 avg i(vm43) from=1.5u to=2u
meas tran i44 avg i(vm44) from=1.5u to=2u
meas tran i45 avg i(vm45) from=1.5u to=2u
meas tran i46 avg i(vm46) from=1.5u to=2u
meas tran i47 avg i(vm47) from=1.5u to=2u
meas tran i48 avg i(vm48) from=1.5u to=2u
meas tran i49 avg i(vm49) from=1.5u to=2u
meas tran i50 avg i(vm50) from=1.5u to=2u
meas tran i51 avg i(vm51) from=1.5u to=2u
meas tran i52 avg i(vm52) from=1.5u to=2u
meas tran i53 avg i(vm53) from=1.5u to=2u
meas tran i54 avg i(vm54) from=1.5u to=2u
meas tran i55 avg i(vm55) from=1.5u to=2u
meas tran i56 avg i(vm56) from=1.5u to=2u
meas tran i57 avg i(vm57) from=1.5u to=2u
meas tran i58 avg i(vm58) from=1.5u to=2u
meas tran i59 avg i(vm59) from=1.5u to=2u
meas tran i60 avg i(vm60) from=1.5u to=2u
meas tran i61 avg i(vm61) from=1.5u to=2u
meas tran i62 avg i(vm62) from=1.5u to=2u
meas tran i63 avg i(vm63) from=1.5u to=2u
let currents = vector(64)
let currents[0] = i0
let currents[1] = i1
let currents[2] = i2
let currents[3] = i3
let currents[4] = i4
let currents[5] = i5
let currents[6] = i6
let currents[7] = i7
let currents[8] = i8
let currents[9] = i9
let currents[10] = i10
let currents[11] = i11
let currents[12] = i12
let currents[13] = i13
let currents[14] = i14
let currents[15] = i15
let currents[16] = i16
let currents[17] = i17
let currents[18] = i18
let currents[19] = i19
let currents[20] = i20
let currents[21] = i21
let currents[22] = i22
let currents[23] = i23
let currents[24] = i24
let currents[25] = i25
let currents[26] = i26
let currents[27] = i27
let currents[28] = i28
let currents[29] = i29
let currents[30] = i30
let currents[31] = i31
let currents[32] = i32
let currents[33] = i33
let currents[34] = i34
let currents[35] = i35
let currents[36] = i36
let currents[37] = i37
let currents[38] = i38
let currents[39] = i39
let currents[40] = i40
let currents[41] = i41
let currents[42] = i42
let currents[43] = i43
let currents[44] = i44
let currents[45] = i45
let currents[46] = i46
let currents[47] = i47
let currents[48] = i48
let currents[49] = i49
let currents[50] = i50
let currents[51] = i51
let currents[52] = i52
let currents[53] = i53
let currents[54] = i54
let currents[55] = i55
let currents[56] = i56
let currents[57] = i57
let currents[58] = i58
let currents[59] = i59
let currents[60] = i60
let currents[61] = i61
let currents[62] = i62
let currents[63] = i63
let iout_spread_pct = 100*(vecmax(currents) - vecmin(currents))/iref_avg
let iout_mean_ratio = mean(currents)/iref_avg
let iout_near_ua = i0*1e6
let iout_far_ua = i63*1e6
meas tran vbn_avg avg v(vbn) from=1.5u to=2u
let vbn_mv = vbn_avg*1e3
echo "iout_spread_pct = $&iout_spread_pct"
echo "iout_mean_ratio = $&iout_mean_ratio"
echo "iout_near_ua = $&iout_near_ua"
echo "iout_far_ua = $&iout_far_ua"
echo "vbn_mv = $&vbn_mv"
.endc
.end
