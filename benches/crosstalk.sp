Beakion bank crosstalk: far column B at pH 7.0 while the other columns cross at pH 7.25, then at 6.75
.include circuits/bank_column.spice
.include benches/bank_lines.inc
.include benches/bank_cosim.inc
.include benches/electrolyte.inc
.include benches/drivers.inc

* no FG reset request; FG rests at VRST through MN2's leakage
* Frame 0 integrates B's first sample, frames 1 and 2 convert it and the next one.
.param t0=20n frame=1.6u cycle=5n t_request=1
.param cpass=7.0f mim_side=3.47u qtrap=0 t_trap=1

* the other columns' N1 at pH 7.25 and 6.75 (sense bench at tt, ss and ff)
.param n1_725={vdd < 1.1 ? 0.7611 : (vdd > 1.3 ? 0.9058 : 0.8454)}
.param n1_675={vdd < 1.1 ? 0.6873 : (vdd > 1.3 ? 0.8156 : 0.7632)}

* bank supply at the near end
Vdd vdd 0 {vdd}

* column B at the far end
XcolumnB vdda_far vssa_far vddc_far vssc_far iref_column sel plate vramp_far pre_far smp_far hrst_far rst_far
+ cmp_clk_column cmp bank_column
Xelectrolyte plate ph cal electrolyte cpass={cpass} mim_side={mim_side} qtrap={qtrap} ttrap={t_trap}
Vph ph 0 7.0
Vcal cal 0 0

* bank logic, with B's clock gate and capture
Xlogic clk rst_n cmp fgrst cmp_clk_column pre_logic smp_logic hrst_logic rrst_logic ramp_en_logic rst_logic
+ code7 code6 code5 code4 code3 code2 code1 code0 valid vdd 0 bank_logic

* shared part
.include benches/bank_shared.inc

* bias currents as bench currents
* The reference's outputs hold their current within 0.06% over 30 mV of rail drop, so B's 1 uA, the
* ramp's bias diode and the other columns' bias diodes are fed from bench currents here. That leaves
* the reference's 143 transistors out of this deck.
Icolumn vdd iref_column 1u
Iramp_bias vdd vbn_ramp 1u
XMNramp_bias vbn_ramp vbn_ramp 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Iothers_bias vdd iout_others 62u
XMNothers iout_others iout_others vssa_far vssa_far sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u m=62

* ramp line, the wire estimate of the bank's ramp_line without its load followers, because the
* other columns' ramp followers are in this deck; they sit at the far end beside B
Rramp_line0 vramp_near vramp_line1 28.15
Rramp_line1 vramp_line1 vramp_line2 28.15
Rramp_line2 vramp_line2 vramp_line3 28.15
Rramp_line3 vramp_line3 vramp_far 28.15
Cramp_line0 vramp_near 0 22.86f
Cramp_line1 vramp_line1 0 45.73f
Cramp_line2 vramp_line2 0 45.73f
Cramp_line3 vramp_line3 0 45.73f
Cramp_line4 vramp_far 0 21.86f

* the other 62 columns, one follower pair and comparator with m = 62 beside B, so their supply
* current crosses the rails' whole length, twice the drop of a spread load. Their sinks hang on the
* shared part's bias diode of the other columns. Their N1 is a bench level behind 20k and the 62 hold
* capacitors, which moves from the pH 7.25 level to the pH 6.75 level at cycle 280 of frame 1,
* after their first crossing.
Vothers_level others_level 0 PWL(0 {n1_725} {t0 + frame + 280 * cycle} {n1_725}
+ {t0 + frame + 280 * cycle + 1n} {n1_675})
Rothers_source others_level n1_others 20k
XCothers_hold n1_others vssa_far cap_cmim w=4.6u l=4.6u m=62
Xothers_signal n1_others vs_others iout_others vdda_far vssa_far follower m=62
Xothers_ramp vramp_far vr_others iout_others vdda_far vssa_far follower m=62
Cothers_wire_vs vs_others vssa_far {62 * 5f}
Cothers_wire_vr vr_others vssa_far {62 * 5f}
Xothers_comparator vs_others vr_others clk_others cmp_others vddc_far vssc_far comparator m=62

* their clock gate, open in the count window (cycles 0 to 257) until they decide, and at cycle
* 304 for the clear, on a clock line of their own from a kit buffer of the bench clock, because
* the co-simulated logic gives out only B's gated clock
Xothers_clock_line others_clock clock_in drive 0 sg13g2_buf_16
Vothers_window window_in 0 PWL(0 0 {t0 - 2n} 0 {t0 - 1.9n} {vdd} {t0 + 257 * cycle + 1n} {vdd}
+ {t0 + 257 * cycle + 1.1n} 0 {t0 + frame - 2n} 0 {t0 + frame - 1.9n} {vdd}
+ {t0 + frame + 257 * cycle + 1n} {vdd} {t0 + frame + 257 * cycle + 1.1n} 0
+ {t0 + 2 * frame - 2n} 0 {t0 + 2 * frame - 1.9n} {vdd}
+ {t0 + 2 * frame + 257 * cycle + 1n} {vdd} {t0 + 2 * frame + 257 * cycle + 1.1n} 0)
Vothers_clear clear_in 0 PULSE(0 {vdd} {t0 + 304 * cycle - 2n} 100p 100p 5n {frame})
Xothers_window window window_in drive 0 sg13g2_buf_1
Xothers_clear clear clear_in drive 0 sg13g2_buf_1
Xothers_undecided undecided cmp_others vddc_far vssc_far sg13g2_inv_1 m=62
Xothers_enable enable window undecided clear vddc_far vssc_far sg13g2_a21o_1 m=62
Xothers_gate gclk_others others_clock enable vddc_far vssc_far sg13g2_lgcp_1 m=62
Xothers_clock_buffer clk_others gclk_others vddc_far vssc_far sg13g2_buf_1 m=62

.control
set num_threads=1
* ngspice drops trtol to 1 when XSPICE devices are present; 7 is its usual value for the
* analog part. The step is held to 0.5 ns as in the column bench.
option method=gear xtrtol=7 reltol=1e-4 itl4=50
* FG floats once MN2 is off: the default gmin of 1e-12 S would put a few tenths of a pA on it,
* more than ten times the net FG current that the hold bench measures, so gmin sits far below.
option gmin=1e-16
save v(vdd) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(cmp_others) v(plate)

tran 1n 4.6u 0 0.5n

* B's code in the middle of each VALID pulse, cycle 268 of frames 1 and 2 (2.96 and 4.56 us)
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran valid_first find v(valid) at=2.96u
meas tran valid_second find v(valid) at=4.56u
meas tran first0 find v(code0) at=2.96u
meas tran first1 find v(code1) at=2.96u
meas tran first2 find v(code2) at=2.96u
meas tran first3 find v(code3) at=2.96u
meas tran first4 find v(code4) at=2.96u
meas tran first5 find v(code5) at=2.96u
meas tran first6 find v(code6) at=2.96u
meas tran first7 find v(code7) at=2.96u
meas tran second0 find v(code0) at=4.56u
meas tran second1 find v(code1) at=4.56u
meas tran second2 find v(code2) at=4.56u
meas tran second3 find v(code3) at=4.56u
meas tran second4 find v(code4) at=4.56u
meas tran second5 find v(code5) at=4.56u
meas tran second6 find v(code6) at=4.56u
meas tran second7 find v(code7) at=4.56u
* 'gt', because ngspice reads '>' in a let line as an output redirect
let code_first = (first0 gt half) + 2 * (first1 gt half) + 4 * (first2 gt half) + 8 * (first3 gt half)
let code_first = code_first + 16 * (first4 gt half) + 32 * (first5 gt half) + 64 * (first6 gt half) + 128 * (first7 gt half)
let code_second = (second0 gt half) + 2 * (second1 gt half) + 4 * (second2 gt half) + 8 * (second3 gt half)
let code_second = code_second + 16 * (second4 gt half) + 32 * (second5 gt half) + 64 * (second6 gt half) + 128 * (second7 gt half)

* the other columns' decisions in frames 1 (pH 7.25) and 2 (pH 6.75), in cycles
meas tran others_first when v(cmp_others)=$&half rise=1 from=1.62u to=3.22u
meas tran others_second when v(cmp_others)=$&half rise=1 from=3.22u to=4.6u
let others_cycle_first = (others_first - 1.62u) / 5n
let others_cycle_second = (others_second - 3.22u) / 5n
echo "others_cycle_first = $&others_cycle_first"
echo "others_cycle_second = $&others_cycle_second"

* the codes are printed only when both VALID pulses were there
if valid_first > half
  if valid_second > half
    let code_difference = code_second - code_first
    let code_shift = abs(code_difference)
    echo "code_first = $&code_first"
    echo "code_second = $&code_second"
    echo "code_difference = $&code_difference"
    echo "code_shift = $&code_shift"
  end
end
rusage time
.endc
.end
