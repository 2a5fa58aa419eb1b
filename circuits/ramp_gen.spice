* ramp_gen: ramp capacitor, reset switch and steered 100 nA sink
.subckt ramp_gen VRAMP RRST_B RAMP_EN VBN VDD VSS

* ramp capacitor
* Sets the step. The pixel's mismatch against its replica spreads the reset-level code by about
* 16 codes at tt, so the window is centred for the spread: pH 6.75 of the highest-current pixel
* stays below code 245 while the lowest-current one keeps steps of 15 codes.
XCR VRAMP VSS cap_cmim w=12.3u l=12.3u  ; 227 fF, about 251 fF on the node

* reset switch
* Kept small because its gate charge lands on VRAMP when it opens.
XMRST VRAMP RRST_B VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; settles 0.5 V to 1 mV in about 50 ns

* self-cascoded 100 nA sink, same pair as the bias mirror's copy
XMR2 ns VBN nr VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; wide top device holds MR1 drain steady
XMR1 nr VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; sets the current, long for matching

* current steering
* The sink runs all the time and is dumped to VDD while RAMP_EN is low.
* Its drain then already sits at VDD when the ramp starts from VDD, so the
* ramp starts on the first cycle with no charge taken from VRAMP.
XMSW VRAMP en_b ns VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; PMOS passes the top of the ramp
XMDMP VDD RAMP_EN ns VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; longer L, because the sink takes its off leakage in place of ramp charge

* RAMP_EN inverter
XMIP en_b RAMP_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u  ; minimum inverter
XMIN en_b RAMP_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends
