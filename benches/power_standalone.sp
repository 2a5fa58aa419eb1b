Beakion standalone column power: one conversion after a known reset, with the synthesised logic as kit transistors
.include circuits/column.spice
.include build/synth/column_ctrl.spice
.include benches/electrolyte.inc
.include benches/drivers.inc

* no FG reset request; FG rests at VRST through MN2's leakage
.param t0=20n frame=1.6u t_request=1
.param cpass=20f qtrap=0 t_trap=1

Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xcolumn vdd 0 clk rst_n iref sel fgrst plate code0 code1 code2 code3 code4 code5 code6 code7 valid column
Xelectrolyte plate ph cal electrolyte cpass={cpass} qtrap={qtrap} ttrap={t_trap}
Vph ph 0 7.0
Vcal cal 0 0

.control
set num_threads=1
option method=gear
* FG floats once MN2 is off: the default gmin of 1e-12 S would put a few tenths of a pA on it,
* more than ten times the net FG current that the hold bench measures, so gmin sits far below.
option gmin=1e-16
save i(vdd) v(vdd)
tran 1n 1.625u
* the conversion runs from t0 = 20 ns for 320 cycles; IREF is drawn from the column's supply
meas tran supply_current avg i(vdd) from=20n to=1.62u
meas tran supply_voltage avg v(vdd) from=20n to=1.62u
let power_uw = -supply_current * supply_voltage * 1e6
echo "power_uw = $&power_uw"
.endc
.end
