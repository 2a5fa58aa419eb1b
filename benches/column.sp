Beakion whole column: trapped charge, FG reset request, then conversions at pH 6.75, 7.0 and 7.25
.include circuits/column.spice
.include benches/column_ctrl_cosim.inc
.include benches/electrolyte.inc
.include benches/drivers.inc

* The request early in frame 0 is taken at its cycle 128, raises RST at cycle 96 of frame 1
* and releases it at cycle 96 of frame 2.
* The codes of frames 2 and 3 are held back; frames 4, 5 and 6 carry the samples integrated
* in frames 3, 4 and 5, at pH 6.75, 7.0 and 7.25.
.param t0=20n frame=1.6u t_request={t0 + 40n}
.param t_trap={t0 + frame + 480n - 1u}
.param t_cal=10.95u

* The co-simulated logic can run only one analysis, so the passivation cannot be measured first
* as in the sense bench. It is built as 0.445 of the FG capacitance instead: a MIM share that
* follows the MIM corner of the pixel's 40 fF, and 5.83 fF for the ISFET gate, which is
* 13.1 +- 0.6 fF over the corners once the MIM's share is taken from the C_FG that the sense
* bench measured. The coupling is measured at the end.
.param cpass=5.83f mim_side=3.47u qtrap={0.2 * 77.6f}

Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xcolumn vdd 0 clk rst_n iref sel fgrst plate code0 code1 code2 code3 code4 code5 code6 code7 valid column
Xelectrolyte plate ph cal electrolyte cpass={cpass} mim_side={mim_side} qtrap={qtrap} ttrap={t_trap}
Vph ph 0 PWL(0 7.0 {t0 + 3 * frame} 7.0 {t0 + 3 * frame + 10n} 6.75 {t0 + 4 * frame} 6.75
+ {t0 + 4 * frame + 10n} 7.0 {t0 + 5 * frame} 7.0 {t0 + 5 * frame + 10n} 7.25)
Vcal cal 0 PWL(0 0 {t_cal} 0 {t_cal + 1n} 10m)

.control
set num_threads=1
set wr_singlescale
* ngspice drops trtol to 1 when XSPICE devices are present, which doubled the run time here;
* 7 is its usual value for the analog part. One ss run stopped with "timestep too small" near
* cycle 255 of a conversion; with reltol=1e-4 the same run went through. With all six cells
* extracted the ss and ff runs stopped the same way in frame 5 (cycles 194 and 183), in the
* comparator's regeneration about 7 mV before the crossing, with 10 Newton iterations a time point
* and with the 50 allowed here alike. The step is held to 0.5 ns, a tenth of the clock period: so
* the three corners went through (the trapezoidal rule instead passed ss and ff but stopped at tt).
option method=gear xtrtol=7 reltol=1e-4 itl4=50
* FG floats once MN2 is off: the default gmin of 1e-12 S would put a few tenths of a pA on it,
* more than ten times the net FG current that the hold bench measures, so gmin sits far below.
option gmin=1e-16

tran 1n 11.0u 0 0.5n
* t_trap is 1.1 us
meas tran fg_trapped find v(plate) at=1.12u
meas tran fg_before find v(plate) at=1.08u
let trap_step_mv = (fg_trapped - fg_before) * 1000
echo "trap_step_mv = $&trap_step_mv"
meas tran fg_cal0 find v(plate) at=10.945u
meas tran fg_cal1 find v(plate) at=10.99u
let coupling = (fg_cal1 - fg_cal0) / 0.01
echo "coupling = $&coupling"
wrdata column_bits.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
.end
