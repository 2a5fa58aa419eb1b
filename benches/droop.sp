Beakion floating-gate droop: FG read 13 conversions (20.8 us) apart at the same cycle after reset
.include benches/frontend.inc
.include benches/electrolyte.inc

.param cpass=10f qtrap=0 ttrap=1 t_release=480n t_cal=520n
Vph ph 0 7.0
Vcal cal 0 PWL(0 0 {t_cal} 0 {t_cal + 1n} 10m)

.control
set num_threads=1
option method=gear
* FG floats once MN2 is off: the default gmin of 1e-12 S would put a few tenths of a pA on it,
* more than ten times the net FG current that the hold bench measures, so gmin sits far below.
option gmin=1e-16

* passivation set for a coupling of 0.308, as in the sense bench
tran 0.5n 560n
meas tran fg_before_step find v(plate) at=519n
meas tran fg_after_step find v(plate) at=523n
let coupling_guess = (fg_after_step - fg_before_step) / 0.01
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
tran 1n 22.5u
meas tran fg_first find v(plate) at=1.6u
meas tran fg_last find v(plate) at=22.4u
let droop_signed_mv = (fg_first - fg_last) * 1000
let droop_mv = abs(droop_signed_mv)
let fg_leak_pa = (fg_first - fg_last) * $cfg_total / 20.8e-6 * 1e12
echo "droop_signed_mv = $&droop_signed_mv"
echo "droop_mv = $&droop_mv"
echo "fg_leak_pa = $&fg_leak_pa"
.endc
.end
