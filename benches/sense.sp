Beakion sensitivity at N1: reset at pH 7.0, then N1 sampled at pH 6.75, 7.25 and 7.0
.include benches/frontend.inc
.include benches/electrolyte.inc
.include benches/bank_lines.inc
.include benches/bank_ramp.inc

.param cpass=10f qtrap=0 ttrap=1 t_release=480n t_cal=520n

* ramp and ramp follower, run once in frame 4 to turn the N1 samples into codes
* The codes are read where the two follower outputs meet, so the followers' mismatch counts.
Vrrst rrst_in 0 pwl(0 0 6000n 0 6000.1n {vdd})
Vren ren_in 0 pwl(0 0 6037.5n 0 6037.6n {vdd})
Xbuf_rrst rrst_b rrst_in vdd vss sg13g2_buf_1
Xbuf_ren ramp_en ren_in vdd vss sg13g2_buf_1
Xramp vramp rrst_b ramp_en vbn vdd vss bank_ramp
Xramp_follower vramp vr vbn vdd vss follower
Cwire_vr vr vss 5f

* pH steps at the start of frames 1, 2 and 3; each sample is read in the next frame while N1 holds it
Vph ph 0 PWL(0 7.0 1600n 7.0 1610n 6.75 3200n 6.75 3210n 7.25 4800n 7.25 4810n 7.0)
Vcal cal 0 PWL(0 0 {t_cal} 0 {t_cal + 1n} 10m)

.control
set num_threads=1
option method=gear
* FG floats once MN2 is off: the default gmin of 1e-12 S would put a few tenths of a pA on it,
* more than ten times the net FG current that the hold bench measures, so gmin sits far below.
option gmin=1e-16

* passivation set for a coupling of 0.308 from the floating gate's own capacitance
tran 0.5n 560n
meas tran fg_before_step find v(plate) at=519n
meas tran fg_after_step find v(plate) at=523n
let coupling_guess = (fg_after_step - fg_before_step) / 0.01
let cpass_guess = 10e-15
let cfg = cpass_guess * (1 - coupling_guess) / coupling_guess
let cpass_set = cfg * 0.308 / (1 - 0.308)
echo "cfg_ff = $&cfg"
alterparam cpass = $&cpass_set
alterparam t_cal = 7420n
reset

tran 0.5n 7460n
meas tran fg_reset find v(plate) at=470n
meas tran fg_released find v(plate) at=560n
meas tran n1_675 find v(n1) at=4200n
meas tran n1_725 find v(n1) at=5800n
meas tran n1_700 find v(n1) at=7400n
meas tran col_700 find v(col) at=7000n
meas tran vrst_700 find v(vrst) at=7000n
meas tran fg_cal0 find v(plate) at=7419n
meas tran fg_cal1 find v(plate) at=7423n
let sens_mv_per_ph = (n1_725 - n1_675) / 0.5 * 1000
meas tran vdd_700 find v(vdd) at=7400n

* codes: the ramp follower's level at codes 10 and 245 sets the step, VS at each pH the code
let half_700 = vdd_700 / 2
meas tran t_ramp when v(ramp_en)=$&half_700 rise=1
meas tran vr_0 find v(vr) at=$&t_ramp
meas tran vr_10 find v(vr) at=$&t_ramp+50n
meas tran vr_245 find v(vr) at=$&t_ramp+1225n
meas tran vs_675 find v(vs) at=4200n
meas tran vs_725 find v(vs) at=5800n
meas tran vs_700 find v(vs) at=7400n
let lsb = (vr_10 - vr_245) / 235
let code_675 = (vr_0 - vs_675) / lsb
let code_700 = (vr_0 - vs_700) / lsb
let code_725 = (vr_0 - vs_725) / lsb
let step_acid = code_675 - code_700
let step_base = code_700 - code_725
let step_min_codes = step_acid
if step_base < step_acid
  let step_min_codes = step_base
end
let in_window = 0
if code_675 <= 245
  if code_725 >= 10
    if step_min_codes >= 15
      let in_window = 1
    end
  end
end
let lsb_mv = lsb * 1000
let ph_acid_limit = 7 - (245 - code_700) / (step_acid / 0.25)
let ph_base_limit = 7 + (code_700 - 10) / (step_base / 0.25)
let dv1_mv = (vdd_700 - n1_700) * 1000
let fg_release_mv = (fg_released - fg_reset) * 1000
let col_offset_mv = (col_700 - vrst_700) * 1000
let coupling = (fg_cal1 - fg_cal0) / 0.01
let vrst_mv = vrst_700 * 1000

* cascode headroom at its lowest in the pH 6.75 frame, carried to code 245 through N0's drop per
* volt of N1 and the follower's gain
let n0_headroom = v(xintegrator.n0) - v(col)
meas tran n0_col_675 min n0_headroom from=1700n to=2990n
meas tran n0_675 min v(xintegrator.n0) from=1700n to=2990n
let follower_gain = (vs_725 - vs_675) / (n1_725 - n1_675)
let n0_per_n1 = (vdd_700 - n0_675) / (vdd_700 - n1_675)
let n0_col_245_mv = (n0_col_675 - (245 - code_675) * lsb / follower_gain * n0_per_n1) * 1000
let n0_col_675_mv = n0_col_675 * 1000

echo "sens_mv_per_ph = $&sens_mv_per_ph"
echo "dv1_mv = $&dv1_mv"
echo "fg_release_mv = $&fg_release_mv"
echo "col_offset_mv = $&col_offset_mv"
echo "coupling = $&coupling"
echo "vrst_mv = $&vrst_mv"
echo "lsb_mv = $&lsb_mv"
echo "code_675 = $&code_675"
echo "code_700 = $&code_700"
echo "code_725 = $&code_725"
echo "step_min_codes = $&step_min_codes"
echo "in_window = $&in_window"
echo "ph_acid_limit = $&ph_acid_limit"
echo "ph_base_limit = $&ph_base_limit"
echo "n0_col_675_mv = $&n0_col_675_mv"
echo "n0_col_245_mv = $&n0_col_245_mv"
.endc
.end
