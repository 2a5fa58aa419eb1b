* Beakion integration node: cascode, precharge, C0, sample switch, hold
.subckt integrator COL N1 VCAS PRE_B SMP_B HRST_B VDD VSS

* cascode, holds COL one V_GS below VCAS so the ISFET drain does not swing
XMC N0 VCAS COL VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge of N0
* L = 1u keeps its off-state leak under 0.2% of the pixel current at ff, 70 C
XP0 N0 PRE_B VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* C0 about twice C_hold so that N0 stays above COL + 0.15 V at the slow corner
XC0 N0 VSS cap_cmim w=6.4u l=6.4u

* sample switch
* small gate: 0.3u/2u put 50 to 70 mV of channel charge on N1 at turn-off
* L = 1u still holds its V_SG = 0 leak near 30 pA at ff, 70 C while N0 is precharged
XS0 N1 SMP_B N0 VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* hold capacitor
XCH N1 VSS cap_cmim w=4.6u l=4.6u

* hold reset of N1, long channel for the same leak reason as S0
XP1 N1 HRST_B VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends integrator
