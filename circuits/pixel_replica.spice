* Beakion pixel with its reset-level replica, ISFETs split for a common-centroid layout
.subckt pixel_replica COL PLATE SEL RST VCAS VRST VDD VSS

* pixel ISFET, two 2u/1u halves in parallel
* Short and wide for a gate current near 10 fA at 28 nA; 4 um2 in all for matching against the replica.
XMN0A COL PLATE src VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN0B COL PLATE src VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* row select, well under 1 mV at 30 nA
XMN1 src SEL floor VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* floating-gate reset, minimum width for little channel charge and overlap against C_FG
XMN2 PLATE RST VRST VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* floating-gate capacitor
* The gate alone is too small against MN2's release charge and its off-state pull
* back to VRST. The passivation is set against the sum.
XCFG PLATE VSS cap_cmim w=5.2u l=5.2u

* cascode copy, diode-connected, same size as MC so that COL sits near VRST
XMCR VCAS VCAS dr VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ISFET copy, same halves as the pixel's, drain one level shift above its gate
XMN0RA dr VRST srcr VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN0RB dr VRST srcr VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* level shift
* VRST sits below the replica's drain by the V_GS difference of MSH and MCR, a PTAT step, so pixel and
* replica run at the same V_DS. The diode MN0G, a half of the ISFET, sets MSH's current.
XMSH VDD VCAS VRST VSS sg13_lv_nmos w=0.3u l=20u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMN0G VRST VRST floor VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* row-select copy, always on
* Its gate is on VDD like the pixel's select. On VCAS it starved the replica at ff, 70 C.
XMN1R srcr VDD floor VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source floor of both ISFETs
* Three PMOS diodes from VDD leave about 0.34 V at ff, 70 C and nothing at ss, so FG and VRST
* are lifted only where MN2 would otherwise leak. The sink is biased from its own PMOS.
XMPF1 f1 f1 VDD VDD sg13_lv_pmos w=4.5u l=0.5u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMPF2 f2 f2 f1 VDD sg13_lv_pmos w=4.5u l=0.5u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMPF3 floor floor f2 VDD sg13_lv_pmos w=4.5u l=0.5u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMPB nb VSS VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNB nb nb VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNK floor nb VSS VSS sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends pixel_replica
