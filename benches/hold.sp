Beakion floating-gate hold: pH steps of +0.25 and -0.25 after reset, FG read 5 us and 1 ms after each
.include benches/electrolyte.inc

.param cpass=10f qtrap=0 ttrap=1 t_release=1u t_cal=1.04u
.param t_step=16u dph=0.25

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 1u

Xbias iref vbn vcas vdd vss bias
Xpixel_replica col plate sel rst vcas vrst vdd vss pixel_replica
Xintegrator col n1 vcas pre_b smp_b hrst_b vdd vss integrator
Xelectrolyte plate ph cal electrolyte cpass={cpass} qtrap={qtrap} ttrap={ttrap}

* integrator held in precharge, N0 and N1 at VDD, so COL sits at its working level
Vpre pre_in 0 {vdd}
Vhrst hrst_in 0 {vdd}
Vsmp smp_in 0 {vdd}
Vsel sel_in 0 {vdd}
Vrst rst_in 0 PWL(0 {vdd} {t_release} {vdd} {t_release + 100p} 0)
Xbuf_pre pre_b pre_in vdd vss sg13g2_inv_1
Xbuf_hrst hrst_b hrst_in vdd vss sg13g2_inv_1
Xbuf_smp smp_b smp_in vdd vss sg13g2_buf_1
Xbuf_sel sel sel_in vdd vss sg13g2_buf_1
Xbuf_rst rst rst_in vdd vss sg13g2_buf_1

Vph ph 0 PWL(0 7.0 {t_step} 7.0 {t_step + 10n} {7.0 + dph})
Vcal cal 0 PWL(0 0 {t_cal} 0 {t_cal + 1n} 10m)

.control
set num_threads=1
option method=gear
* The default gmin of 1e-12 S would be a 100 fA leak at FG, as large as what is measured here.
option gmin=1e-16

* passivation set for a coupling of 0.308 from the floating gate's own capacitance
save v(plate)
tran 0.5n 1.08u
meas tran fg_before_cal find v(plate) at=1.035u
meas tran fg_after_cal find v(plate) at=1.075u
let coupling_guess = (fg_after_cal - fg_before_cal) / 0.01
let cpass_guess = 10e-15
let cfg = cpass_guess * (1 - coupling_guess) / coupling_guess
let cpass_set = cfg * 0.308 / (1 - 0.308)
let cfg_total = cfg + cpass_set
set cfg_total = $&cfg_total
alterparam cpass = $&cpass_set
alterparam t_cal = 1
reset

* a 0.1 mV change must be resolved on a node near 0.1 V
option reltol=1e-5 vntol=1e-8
save v(plate) v(col) v(vrst)

* step up in pH (FG falls)
tran 10n 1.017m 0 2u
meas tran up_before find v(plate) at=15.9u
meas tran up_early find v(plate) at=21u
meas tran up_late find v(plate) at=1016u
meas tran col_level find v(col) at=15.9u
meas tran vrst_level find v(vrst) at=15.9u
let step_up_early = up_early - up_before
let step_up_late = up_late - up_before
set step_up_early = $&step_up_early
set step_up_late = $&step_up_late
set fg_level = $&up_before
set col_level = $&col_level
set vrst_level = $&vrst_level

* step down in pH (FG rises)
alterparam dph = -0.25
reset
tran 10n 1.017m 0 2u
meas tran down_before find v(plate) at=15.9u
meas tran down_early find v(plate) at=21u
meas tran down_late find v(plate) at=1016u
let step_down_early = down_early - down_before
let step_down_late = down_late - down_before
let step_up_early = $step_up_early
let step_up_late = $step_up_late

* retained share of each step, and its drift and decay parts
let retained_up = step_up_late / step_up_early
let retained_down = step_down_late / step_down_early
let retained_low = retained_up
let retained_high = retained_down
if retained_down < retained_up
  let retained_low = retained_down
  let retained_high = retained_up
end

let span_ms = 0.995
let drift_mv_per_ms = ((step_up_late + step_down_late) - (step_up_early + step_down_early)) / 2 * 1000 / span_ms
let signal_early = (step_up_early - step_down_early) / 2
let signal_late = (step_up_late - step_down_late) / 2
let signal_kept = signal_late / signal_early

* net FG current with each step in place, positive into FG
let current_up_fa = (step_up_late - step_up_early) * $cfg_total / (span_ms * 1e-3) * 1e15
let current_down_fa = (step_down_late - step_down_early) * $cfg_total / (span_ms * 1e-3) * 1e15
let current_worst_fa = abs(current_up_fa)
if abs(current_down_fa) > current_worst_fa
  let current_worst_fa = abs(current_down_fa)
end

let step_up_early_mv = step_up_early * 1000
let step_down_early_mv = step_down_early * 1000
let fg_mv = $fg_level * 1000
let col_mv = $col_level * 1000
let vrst_mv = $vrst_level * 1000
let cfg_total_ff = $cfg_total * 1e15
echo "retained_low = $&retained_low"
echo "retained_high = $&retained_high"
echo "retained_up = $&retained_up"
echo "retained_down = $&retained_down"
echo "step_up_early_mv = $&step_up_early_mv"
echo "step_down_early_mv = $&step_down_early_mv"
echo "drift_mv_per_ms = $&drift_mv_per_ms"
echo "signal_kept = $&signal_kept"
echo "span_ms = $&span_ms"
* The antisymmetric part decays as exp(-t/tau). It is only resolved between 0 and 1.
if signal_kept > 0
  if signal_kept < 0.9999
    let decay_ms = span_ms / ln(1 / signal_kept)
    echo "decay_ms = $&decay_ms"
  else
    echo "no decay resolved over the 1 ms span"
  end
else
  echo "the step decayed past zero within 1 ms"
end
echo "current_up_fa = $&current_up_fa"
echo "current_down_fa = $&current_down_fa"
echo "current_worst_fa = $&current_worst_fa"
echo "fg_mv = $&fg_mv"
echo "col_mv = $&col_mv"
echo "vrst_mv = $&vrst_mv"
echo "cfg_total_ff = $&cfg_total_ff"
.endc
.end
