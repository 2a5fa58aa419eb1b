* Beakion bank column: one of the N columns that share a ramp, a bias reference and the sequencer
.subckt bank_column VDDA VSSA VDDC VSSC IREF SEL PLATE VRAMP PRE_B SMP_B HRST_B RST CMP_CLK CMP

* Bias, pixel, integrator and both followers sit on the quiet pair (VDDA, VSSA), which carries no
* comparator or logic current, so C0, C_hold and the follower sinks share one ground with the ramp.
* The comparator and its clock buffer have their own pair (VDDC, VSSC).

* own bias cell, fed at IREF with one of the reference's column currents
Xbias IREF VBN VCAS VDDA VSSA bias

* pixel with its reset-level replica, and integration node
Xpixel_replica COL PLATE SEL RST VCAS VRST VDDA VSSA pixel_replica
Xintegrator COL N1 VCAS PRE_B SMP_B HRST_B VDDA VSSA integrator

* signal follower, and the ramp follower beside it with its gate on the ramp line
Xsignal N1 VS VBN VDDA VSSA follower
Xramp_follower VRAMP VR VBN VDDA VSSA follower

* comparator, clocked through a local kit buffer from the column's gated clock
Xclock_buffer CLK_LOCAL CMP_CLK VDDC VSSC sg13g2_buf_1
Xcomparator VS VR CLK_LOCAL CMP VDDC VSSC comparator

* wire load estimates
Cwire_vs VS VSSA 5f
Cwire_vr VR VSSA 5f
Cwire_vbn VBN VSSA 10f
Cwire_clk_local CLK_LOCAL VSSC 3f
.ends bank_column
