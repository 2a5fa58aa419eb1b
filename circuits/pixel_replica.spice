* Beakion pixel with its reset-level replica, ISFETs split for a common-centroid layout
.subckt pixel_replica COL PLATE SEL RST VCAS VRST VDD VSS

* pixel ISFET, two 0.5u/4u halves in parallel
* 4 um2 in all for matching against the replica, and a low V_GS at ff, 70 C
* keeps gate tunnelling small while the drain keeps 3 U_T
XMN0A COL PLATE src VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN0B COL PLATE src VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* row select, well under 1 mV at 30 nA
XMN1 src SEL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* floating-gate reset, minimum width for little channel charge and overlap against C_FG
XMN2 PLATE RST VRST VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* floating-gate capacitor
* The gate alone is too small against MN2's release charge and its off-state pull
* back to VRST. The passivation is set against the sum.
XCFG PLATE VSS cap_cmim w=5.2u l=5.2u

* cascode copy, diode-connected, same size as MC so that COL sits near VRST
XMCR VCAS VCAS VRST VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ISFET copy, diode-connected, same halves as the pixel's
XMN0RA VRST VRST srcr VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN0RB VRST VRST srcr VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* row-select copy, always on
* Its gate is on VDD like the pixel's select. On VCAS it starved the replica at ff, 70 C.
XMN1R srcr VDD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pixel_replica
