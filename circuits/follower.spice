* follower: NMOS source follower with its sink
.subckt follower IN OUT VBN VDD VSS
XMF VDD IN OUT VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; wide for weak inversion, low V_GS at ss with IN = 0.6 V
XMS OUT VBN VSS VSS sg13_lv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; unit sink lengthened to 10u, 1 uA at the usual 0.6 to 0.9 V drain voltage

* output filter
* 0.53 to 0.64 mV of follower noise reached the comparator over a 1 GHz band; 15 fF halves that
* and absorbs the comparator's kickback, at the cost of about 6 ns of settling, which the ramp
* follower pays as a constant lag that its twin on the signal does not
XCF OUT VSS cap_cmim w=3.2u l=3.2u
.ends
