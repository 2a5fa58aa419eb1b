Beakion bank column: trapped charge, FG reset request, then conversions at pH 6.75, 7.0 and 7.25 at the far column
.include circuits/bank_column.spice
.include benches/bank_lines.inc
.include benches/bank_cosim.inc
.include benches/electrolyte.inc
.include benches/drivers.inc

* The request early in frame 0 is taken at its cycle 128, raises RST at cycle 96 of frame 1
* and releases it at cycle 96 of frame 2.
* The codes of frames 2 and 3 are held back; frames 4, 5 and 6 carry the samples integrated
* in frames 3, 4 and 5, at pH 6.75, 7.0 and 7.25.
.param t0=20n frame=1.6u t_request={t0 + 40n}
.param t_trap={t0 + frame + 480n - 1u}
.param t_cal=10.95u

* passivation for a coupling of 0.308
* One transient only, so the passivation cannot be measured first as in the sense bench. It is
* built as a MIM share that follows the MIM corner plus a fixed part, both fitted to the C_FG that
* the sense bench gives at each corner (56.4, 60.2 and 52.0 fF at tt, ss and ff, read within 3 ns
* of its calibration step). C_pass = 0.308 / 0.692 C_FG then needs 25.1, 26.8 and 23.1 fF: a
* 3.47u MIM (18.1 fF at tt) and 7.0 fF give 25.1, 26.9 and 23.3 fF, a coupling of 0.308 to 0.309.
.param cpass=7.0f mim_side=3.47u qtrap={0.2 * 77.6f}

* bank supply at the near end
Vdd vdd 0 {vdd}
Iref vdd iref 1u

* far column
Xcolumn vdda_far vssa_far vddc_far vssc_far iref_column sel plate vramp_far pre_far smp_far hrst_far rst_far
+ cmp_clk_column cmp bank_column
Xelectrolyte plate ph cal electrolyte cpass={cpass} mim_side={mim_side} qtrap={qtrap} ttrap={t_trap}
Vph ph 0 PWL(0 7.0 {t0 + 3 * frame} 7.0 {t0 + 3 * frame + 10n} 6.75 {t0 + 4 * frame} 6.75
+ {t0 + 4 * frame + 10n} 7.0 {t0 + 5 * frame} 7.0 {t0 + 5 * frame + 10n} 7.25)
Vcal cal 0 PWL(0 0 {t_cal} 0 {t_cal + 1n} 10m)

* bank logic, with the far column's clock gate and capture
Xlogic clk rst_n cmp fgrst cmp_clk_column pre_logic smp_logic hrst_logic rrst_logic ramp_en_logic rst_logic
+ code7 code6 code5 code4 code3 code2 code1 code0 valid vdd 0 bank_logic

* shared part, and the ramp line with the other 63 columns' ramp followers
.include benches/bank_reference.inc
.include benches/bank_shared.inc
Xramp_line vramp_near vramp_far iout_others vdd 0 ramp_line

* the other columns' static draw, lumped at the far end, which doubles its drop against a spread
* load: 1.4 mA through the comparator rails and 0.2 mA into the quiet ground
Iothers_draw vddc_far vssc_far 1.4m
Iothers_quiet vdd vssa_far 0.2m

.control
set num_threads=1
set wr_singlescale
* ngspice drops trtol to 1 when XSPICE devices are present, which doubled the run time here;
* 7 is its usual value for the analog part. The step is held to 0.5 ns, a tenth of the clock
* period, because the comparator's regeneration stopped the standalone column's ss and ff runs
* with "timestep too small" without it.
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
rusage time
wrdata column_bits.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
.end
