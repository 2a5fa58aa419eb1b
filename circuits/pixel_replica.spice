* Beakion pixel with its reset-level replica, ISFETs split for a common-centroid layout
.subckt pixel_replica COL PLATE SEL RST VCAS VRST VDD VSS

* pixel ISFET, two 2u/1u halves in parallel
* Short and wide: the gate current at 28 nA is about a tenth of a 1u/4u device's. The same 4 um2
* keeps the matching against the replica.
XMN0A COL PLATE src VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN0B COL PLATE src VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* row select, well under 1 mV at 30 nA
XMN1 src SEL floor VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* floating-gate reset, minimum width for little channel charge and overlap against C_FG
* Off at ff, 70 C with FG near 0.33 V, a +3 sigma device still holds FG for about 40 ms.
XMN2 PLATE RST VRST VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u

* floating-gate capacitor
* The gate alone is too small against MN2's release charge and its off-state pull
* back to VRST. The passivation is set against the sum.
XCFG PLATE VSS cap_cmim w=5.2u l=5.2u

* cascode copy, diode-connected, same size as MC so that COL sits at the replica's drain
XMCR VCAS VCAS dr VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ISFET copy, same halves as the pixel's, its drain one level shift above its gate
XMN0RA dr VRST srcr VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN0RB dr VRST srcr VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* level shift
* VRST sits 117 to 134 mV below the replica's drain (ss to ff), so pixel and replica both run with
* V_DS near 0.2 V at ff, 70 C, and the pixel drain's overlap current into FG cancels MN2's overlap
* current out of it there. MSH is long and narrow for a V_GS well above MCR's at the same current;
* its length trims the net FG current at ff (20u left -9 fA, 26u leaves +2 fA).
XMSH VDD VCAS VRST VSS sg13_lv_nmos w=0.3u l=26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* MN0G sets MSH's current at the ISFET's own density, about I_REP
XMN0G VRST VRST floor VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* row-select copy, always on
* Its gate is on VDD like the pixel's select. On VCAS it starved the replica at ff, 70 C.
XMN1R srcr VDD floor VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source floor of both ISFETs
* Three PMOS diodes from VDD leave 0.26 V at ff, 1.32 V, 70 C, and the sink pulls the floor down to
* 27 mV at tt and 6 mV at ss, so FG is lifted only where MN2 would leak. 4.5u/0.5u puts FG at 0.33 V
* at ff; wider lifts it further, and MN2's overlap tunnelling grows with it.
XMPF1 f1 f1 VDD VDD sg13_lv_pmos w=4.5u l=0.5u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMPF2 f2 f2 f1 VDD sg13_lv_pmos w=4.5u l=0.5u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMPF3 floor floor f2 VDD sg13_lv_pmos w=4.5u l=0.5u as=1.53p ad=1.53p ps=9.68u pd=9.68u

* floor sink, about 1 uA at ff so the floor stays stiff against the pixel's g_m
* Its bias comes from a long PMOS with its gate on VSS, 0.2 to 0.6 uA over the corners.
XMPB nb VSS VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XMNB nb nb VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNK floor nb VSS VSS sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends pixel_replica
