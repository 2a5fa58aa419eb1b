* Beakion three-transistor ISFET pixel
.subckt pixel COL PLATE VRST SEL RST VSS

* ISFET, gate is the floating gate under the passivation
* 1u/4u: 4 um2 for matching against the replica, and V_GS near 0.10 V at ff, 70 C
* keeps gate tunnelling near 0.25 pA while the drain keeps 3 U_T
XMN0 COL PLATE src VSS sg13_lv_nmos w=1u l=4u as=0.2p ad=0.34p ps=1.4u pd=2.68u

* row select, well under 1 mV at 30 nA
XMN1 src SEL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.2p ps=2.68u pd=1.4u

* floating-gate reset
* minimum width keeps channel charge and overlap small against C_FG
XMN2 PLATE RST VRST VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* floating-gate capacitor
* the gate alone is only 12 fF in weak inversion, where MN2's release put 8 mV on FG.
* 40 fF more cuts that to about 2 mV, and with it MN2's off-state pull back to VRST,
* which set the droop at ff, 70 C. The passivation is set against the sum.
XCFG PLATE VSS cap_cmim w=5.2u l=5.2u

* wire load estimate
Cwire_col COL VSS 2f
.ends pixel
