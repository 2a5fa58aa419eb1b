* ramp_gen: the bank's ramp, with its capacitor, reset switch and steered sink of 28 unit pairs
.subckt ramp_gen VRAMP RRST_B RAMP_EN VBN VDD VSS

* ramp capacitor
* The line and the 64 ramp followers' gates add about 1.05 pF that is no MIM. 5.95 pF of MIM keeps
* their share of the node near 15%, so a 10% MIM corner moves the code by under 2% against the
* column's own MIM.
XCR VRAMP VSS cap_cmim w=63u l=63u

* reset switch
* 28 times the column's 0.3u/0.5u for 28 times the capacitance, so it settles as fast and its gate
* charge moves VRAMP as little.
XMRST VRAMP RRST_B VDD VDD sg13_lv_pmos w=8.4u l=0.5u as=2.86p ad=2.86p ps=17.5u pd=17.5u

* sink, 28 self-cascoded 100 nA units
* Each is the column bias cell's 100 nA pair, on the same VBN as its diode, so the ramp current
* tracks I_REP at every corner.
XMR2_0 ns VBN nr0 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_0 nr0 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_1 ns VBN nr1 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_1 nr1 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_2 ns VBN nr2 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_2 nr2 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_3 ns VBN nr3 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_3 nr3 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_4 ns VBN nr4 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_4 nr4 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_5 ns VBN nr5 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_5 nr5 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_6 ns VBN nr6 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_6 nr6 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_7 ns VBN nr7 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_7 nr7 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_8 ns VBN nr8 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_8 nr8 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_9 ns VBN nr9 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_9 nr9 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_10 ns VBN nr10 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_10 nr10 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_11 ns VBN nr11 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_11 nr11 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_12 ns VBN nr12 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_12 nr12 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_13 ns VBN nr13 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_13 nr13 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_14 ns VBN nr14 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_14 nr14 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_15 ns VBN nr15 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_15 nr15 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_16 ns VBN nr16 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_16 nr16 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_17 ns VBN nr17 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_17 nr17 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_18 ns VBN nr18 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_18 nr18 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_19 ns VBN nr19 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_19 nr19 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_20 ns VBN nr20 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_20 nr20 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_21 ns VBN nr21 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_21 nr21 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_22 ns VBN nr22 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_22 nr22 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_23 ns VBN nr23 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_23 nr23 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_24 ns VBN nr24 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_24 nr24 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_25 ns VBN nr25 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_25 nr25 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_26 ns VBN nr26 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_26 nr26 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2_27 ns VBN nr27 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMR1_27 nr27 VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode under the steering pair
* It holds the sink's drain still while VRAMP falls. Without it the 28 units' drain-gate overlap
* pulled VBN down 5.6 mV over a ramp (through the 1 uA diode's 28 uS), and the bow was 2.6 LSB.
XMCAS nsw vcas ns VSS sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.7u pd=32.7u  ; weak inversion, holds ns near 0.23 V at ss

* cascode bias, one more 100 nA unit turned up by a PMOS mirror into a long diode
XMB2 pb VBN nb VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMB1 nb VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB pb pb VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB2 vcas pb VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB vcas vcas VSS VSS sg13_lv_nmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; 0.5u/20u left the sink's drain at 0.12 V at ss

* current steering
* The sink runs all the time and is dumped to VDD while RAMP_EN is low. Its drain then already
* sits near VDD when the ramp starts from VDD, so the ramp starts on the first cycle.
XMSW VRAMP en_b nsw VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2.8 uA at the bottom of the ramp at ss
XMDMP VDD RAMP_EN nsw VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; longer L, because its off leakage takes ramp charge

* RAMP_EN inverter
XMIP en_b RAMP_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMIN en_b RAMP_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends
