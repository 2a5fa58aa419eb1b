Beakion bias mirror alone: I_REP over IREF with I_REP into a replica-like load
.param vdd={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* 1 uA reference, read through its own series source
Iref vdd iref_in 1u
Viref iref_in iref 0
Xdut iref vbn irep vdd vss bias

* replica-like load at the replica's own sizes, so I_REP sits at VCAS
* diode-connected cascode over ISFET over an always-on row select
Vrep irep rep 0
XRC rep rep rc vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRI rc rc rs vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRS rs vdd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vbn) v(irep) i(viref) i(vrep)
tran 5n 6u

* settled current, and its drift over the last 2 us as a check on the start
meas tran iref_avg avg i(viref) from=5u to=6u
meas tran irep_avg avg i(vrep) from=5u to=6u
meas tran irep_early avg i(vrep) from=3u to=4u
meas tran vload avg v(irep) from=5u to=6u
meas tran vbn avg v(vbn) from=5u to=6u

let irep_ratio = irep_avg / iref_avg
let irep_na = irep_avg * 1e9
let irep_drift_pct = 100 * (irep_avg - irep_early) / irep_avg
let vload_mv = vload * 1e3
let vbn_mv = vbn * 1e3
echo "irep_ratio = $&irep_ratio"
echo "irep_na = $&irep_na"
echo "irep_drift_pct = $&irep_drift_pct"
echo "vload_mv = $&vload_mv"
echo "vbn_mv = $&vbn_mv"
.endc
.end
