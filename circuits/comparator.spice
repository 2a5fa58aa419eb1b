* Beakion comparator: StrongARM latch with complementary inputs and a NAND hold latch
.subckt comparator INP INN CLK OUT VDD VSS

* clock inverter
XMCKN clkb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMCKP clkb CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* tail, on while CLK is high
XMT tail clkb VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* PMOS input pair, decides the low half of the followers' range
* minimum L gives the most current per fF of drain at low V_SG
XM1 p1 INP tail VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2 p2 INN tail VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* NMOS input pair, drains the p nodes apart where the inputs sit too high for the PMOS pair
* (VDD - 0.26 V at ff, where that pair has V_SG under V_th). The long tail keeps its current
* well below the charge paths', because more of it held the p nodes low and slowed the latch at ss.
XMN1 p1 INP ntail VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 p2 INN ntail VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNT ntail CLK VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* charge paths beside the PMOS pair, so the p nodes and outputs still rise when that pair is off
XMQ1 p1 VSS tail VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ2 p2 VSS tail VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled pair
* At ss, 0 C, 1.08 V these sit near threshold with the outputs at mid-rail; 0.5u and 0.3u left
* the latch too slow to regenerate in the clock-high phase at the top of the range.
XM3 outn outp p1 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM4 outp outn p2 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM5 outn outp VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 outp outn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output reset
* p1 and p2 have no reset switch of their own. They discharge through M3 and M4 into
* the grounded outputs and rest near V_th, which saves about 10% of the energy per
* decision and shortens the integration at high input levels.
XMR1 outn clkb VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.07p ad=0.07p ps=1.08u pd=1.08u
XMR2 outp clkb VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.07p ad=0.07p ps=1.08u pd=1.08u

* inverters ahead of the latch
* Their loads do not depend on the held state, so the latch puts no hysteresis on the
* decision. Small sizes limit the crowbar current while an output sits near mid-rail.
XMIN1 setb outp VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIP1 setb outp VDD VDD sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMIN2 resetb outn VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIP2 resetb outn VDD VDD sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* NAND latch, holds while both inputs rest high
XMA1 q setb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA2 q qb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA3 q setb qa VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1p ad=0.17p ps=0.6u pd=1.68u
XMA4 qa qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.1p ps=1.68u pd=0.6u
XMB1 qb resetb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2 qb q VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB3 qb resetb qba VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1p ad=0.17p ps=0.6u pd=1.68u
XMB4 qba q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.1p ps=1.68u pd=0.6u

* output driver
XMON OUT qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOP OUT qb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
