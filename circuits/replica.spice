* Beakion reset-level replica
.subckt replica VCAS VRST VDD VSS

* cascode copy, diode-connected, sets VCAS one V_GS above VRST
XMCR VCAS VCAS VRST VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ISFET copy, diode-connected: VRST is the gate voltage that carries I_REP
XMN0R VRST VRST src VSS sg13_lv_nmos w=1u l=4u as=0.2p ad=0.34p ps=1.4u pd=2.68u

* row-select copy, always on
* Its gate must see VDD like the pixel's select. With its gate on VCAS it dropped enough at
* ff, 70 C that the pixel ran 33% above I_REP.
XMN1R src VDD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.2p ps=2.68u pd=1.4u

* wire load estimate
Cwire_vrst VRST VSS 5f
.ends replica
