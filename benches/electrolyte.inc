* Electrolyte, reference electrode and passivation of the ISFET (bench elements)
* V(PH) carries the pH as a voltage; V(CAL) is a small calibration step on the reference electrode.
* The surface potential is 46 mV/pH at 27 C and scales with absolute temperature.
.subckt electrolyte PLATE PH CAL cpass=10f mim_side=0 qtrap=0 ttrap=1 vref=0.6
Bsurface surface 0 V = {vref} + V(CAL) - 0.046 * (temper + 273.15) / 300.15 * (V(PH) - 7)
Cpass surface PLATE {cpass}

* optional MIM share of the passivation, so that the coupling follows the MIM corner of C_FG
.if (mim_side > 0)
XCpass_mim surface PLATE cap_cmim w={mim_side} l={mim_side}
.endif

* trapped charge, delivered as a 1 ns current pulse onto the floating gate
Itrap 0 PLATE PULSE(0 {qtrap / 1n} {ttrap} 50p 50p 0.9n 1)
.ends electrolyte
