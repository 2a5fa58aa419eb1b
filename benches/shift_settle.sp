Beakion level-shift loop: VRST after start-up and after a 3% step of IREF, with FG on VRST
.include benches/electrolyte.inc

Vdd vdd 0 PWL(0 0 300n {vdd})
Vss vss 0 0
Iref vdd iref PWL(0 1u 4u 1u 4.001u 1.03u)

Xbias iref vbn vcas vdd vss bias
Xpixel_replica col plate sel rst vcas vrst vdd vss pixel_replica
Xintegrator col n1 vcas pre_b smp_b hrst_b vdd vss integrator
Xelectrolyte plate ph cal electrolyte cpass=35f

* integrator in precharge, row selected, MN2 on so that FG loads VRST
Vin hold_in 0 PWL(0 0 300n {vdd})
Xbuf_pre pre_b hold_in vdd vss sg13g2_inv_1
Xbuf_hrst hrst_b hold_in vdd vss sg13g2_inv_1
Xbuf_smp smp_b hold_in vdd vss sg13g2_buf_1
Xbuf_sel sel hold_in vdd vss sg13g2_buf_1
Xbuf_rst rst hold_in vdd vss sg13g2_buf_1
Vph ph 0 7.0
Vcal cal 0 0

.control
set num_threads=1
option method=gear reltol=1e-5
save v(vrst) v(vcas)
tran 1n 14u

* start-up: VRST within a millivolt of its settled level before the step
meas tran vrst_start find v(vrst) at=3.9u
meas tran vrst_before avg v(vrst) from=3.8u to=3.99u
meas tran vrst_final avg v(vrst) from=12u to=14u
meas tran vrst_peak max v(vrst) from=4u to=12u
meas tran vrst_mid find v(vrst) at=6u
let startup_error_mv = abs(vrst_start - vrst_before) * 1000
let step_mv = (vrst_final - vrst_before) * 1000
let overshoot = (vrst_peak - vrst_final) / (vrst_final - vrst_before)
let settled_2us = (vrst_mid - vrst_before) / (vrst_final - vrst_before)

* The loop is an integrator at VCAS with the follower's pole at VRST, so its step response is second
* order: the overshoot gives the damping, and the damping the phase margin.
let damping = 1
if overshoot > 1e-4
  let log_os = ln(overshoot)
  let damping = -log_os / sqrt(3.14159265 * 3.14159265 + log_os * log_os)
end
let pm_rad = atan(2 * damping / sqrt(sqrt(1 + 4 * damping ^ 4) - 2 * damping ^ 2))
let pm_deg = pm_rad * 180 / 3.14159265
let overshoot_pct = overshoot * 100
echo "startup_error_mv = $&startup_error_mv"
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "settled_2us = $&settled_2us"
echo "pm_deg = $&pm_deg"
.endc
.end
