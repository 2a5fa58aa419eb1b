* bias: reference mirror for the column sinks and the replica current
.subckt bias IREF VBN I_REP VDD VSS

* reference diode, the unit sink (W/L = 8u/8u, 1 uA at VBN)
XMNref IREF VBN VSS VSS sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; long L for low DIBL, wide for weak inversion
XMNtie VBN VDD IREF VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; gate tie, carries no DC current

* 100 nA self-cascoded copy feeding the PMOS mirror
* Same device pair as the ramp sink, so I_REP tracks I_ramp at every corner.
XMNp1 np VBN VSS VSS sg13_lv_nmos w=2u l=14u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; sets the current, long for matching
XMNp2 pg VBN np VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; wide top device holds MNp1 drain steady

* PMOS mirror, ten input and three output unit pairs
* Each pair is a self-cascode (long bottom, wide top) because a single
* lv PMOS drifts several percent with V_DS. Only identical units are
* ratioed since the lv current is not linear in W.
XMPd0 pd0 pg VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 10 nA unit, long for matching
XMPc0 pg pg pd0 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 40x the W/L of the bottom device
XMPd1 pd1 pg VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPc1 pg pg pd1 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPd2 pd2 pg VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPc2 pg pg pd2 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPd3 pd3 pg VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPc3 pg pg pd3 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPd4 pd4 pg VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPc4 pg pg pd4 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPd5 pd5 pg VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPc5 pg pg pd5 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPd6 pd6 pg VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPc6 pg pg pd6 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPd7 pd7 pg VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPc7 pg pg pd7 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPd8 pd8 pg VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPc8 pg pg pd8 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPd9 pd9 pg VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPc9 pg pg pd9 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPr0 pr0 pg VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPs0 I_REP pg pr0 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPr1 pr1 pg VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPs1 I_REP pg pr1 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPr2 pr2 pg VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPs2 I_REP pg pr2 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends
