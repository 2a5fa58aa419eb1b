* Readout front end for the sense and droop benches: bias, pixel with replica, integrator, follower load
* Phases repeat every 1.6 us (320 cycles of 5 ns) and reach the switches through kit buffers.

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 1u

Xbias iref vbn vcas vdd vss bias
Xpixel_replica col plate sel rst vcas vrst vdd vss pixel_replica
Xintegrator col n1 vcas pre_b smp_b hrst_b vdd vss integrator
Xsignal n1 vs vbn vdd vss follower
Cwire_vs vs vss 5f

Xelectrolyte plate ph cal electrolyte cpass={cpass} qtrap={qtrap} ttrap={ttrap}

* phase drivers
* The run starts with N0 precharged, as the column does under its logic reset. Started from N0
* discharged, the first precharge kicked VCAS by 55 mV and VRST by 17 mV, the replica's level shift
* took microseconds to settle, and the release at 480 ns froze FG 3 mV above the settled VRST.
Vpre pre_in 0 PWL(0 0 80n 0 80.1n {vdd} 1600n {vdd} 1640n {vdd} 1640.1n 0 1680n 0 1680.1n {vdd} 3200n {vdd}) r=1600n
Vhrst hrst_in 0 PULSE({vdd} 0 1320n 100p 100p 40n 1600n)
Vsmp smp_in 0 PULSE({vdd} 0 1400n 100p 100p 200n 1600n)
Vrst rst_in 0 PWL(0 {vdd} {t_release} {vdd} {t_release + 100p} 0)
Vsel sel_in 0 {vdd}
Xbuf_pre pre_b pre_in vdd vss sg13g2_buf_1
Xbuf_hrst hrst_b hrst_in vdd vss sg13g2_buf_1
Xbuf_smp smp_b smp_in vdd vss sg13g2_buf_1
Xbuf_rst rst rst_in vdd vss sg13g2_buf_1
Xbuf_sel sel sel_in vdd vss sg13g2_buf_1
