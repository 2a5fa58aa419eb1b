bias mirror: I_REP into a replica load, against output voltage and supply
.param vdd={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference current and the mirror under test
Iref vdd iref 1u
Xbias iref vbn irep vdd vss bias

* replica-like load, a diode stack of cascode over ISFET over row select
Vrep irep rep 0
XRC rep rep rc vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRI rc rc rs vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRS rs vdd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output compliance, I_REP into a stepped voltage
Vdd2 vdd2 0 {vdd}
Iref2 vdd2 iref2 1u
Xbias2 iref2 vbn2 irep2 vdd2 vss bias
Vout irep2 0 pwl(0 0.3 1.9u 0.3 2u 0.55 3.9u 0.55 4u 0.8 5.9u 0.8 6u {vdd-0.25} 8u {vdd-0.25})

* supply steps, 1.08 V, 1.2 V, 1.32 V
Vsup vsup 0 pwl(0 1.08 1.9u 1.08 2u 1.2 3.9u 1.2 4u 1.32 8u 1.32)
Iref3 vsup iref3 1u
Xbias3 iref3 vbn3 irep3 vsup vss bias
Vrep3 irep3 rep3 0
XRC3 rep3 rep3 rc3 vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRI3 rc3 rc3 rs3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRS3 rs3 vsup vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(vbn) v(irep) i(vrep) i(vout) i(vrep3) i(vdd)
tran 5n 8u

meas tran irep_avg avg i(vrep) from=7u to=8u
meas tran vload avg v(irep) from=7u to=8u
meas tran vbn avg v(vbn) from=7u to=8u
meas tran isupply avg i(vdd) from=7u to=8u
meas tran ic03 avg i(vout) from=1.5u to=1.9u
meas tran ic055 avg i(vout) from=3.5u to=3.9u
meas tran ic08 avg i(vout) from=5.5u to=5.9u
meas tran ictop avg i(vout) from=7.5u to=8u
meas tran is108 avg i(vrep3) from=1.5u to=1.9u
meas tran is120 avg i(vrep3) from=3.5u to=3.9u
meas tran is132 avg i(vrep3) from=7.5u to=8u

let irep_na = irep_avg*1e9
let vrep_mv = vload*1e3
let vbn_mv = vbn*1e3
let bias_power_uw = -isupply*v(vdd)[0]*1e6
let icmax = max(max(abs(ic03), abs(ic08)), abs(ictop))
let icmin = min(min(abs(ic03), abs(ic08)), abs(ictop))
let irep_compliance_pct = 100*max(icmax-abs(ic055), abs(ic055)-icmin)/abs(ic055)
let irep_1v08_na = is108*1e9
let irep_1v32_na = is132*1e9
let irep_supply_pct = 100*max(abs(is108-is120), abs(is132-is120))/is120
echo "irep_na = $&irep_na"
echo "vrep_mv = $&vrep_mv"
echo "vbn_mv = $&vbn_mv"
echo "bias_power_uw = $&bias_power_uw"
echo "irep_compliance_pct = $&irep_compliance_pct"
echo "irep_1v08_na = $&irep_1v08_na"
echo "irep_1v32_na = $&irep_1v32_na"
echo "irep_supply_pct = $&irep_supply_pct"
.endc
.end
