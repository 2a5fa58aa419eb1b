* bank_drivers: the bank's phase, clock and count-bus drivers, kit cells sized for 64 columns
.subckt bank_drivers PRE_IN SMP_IN HRST_IN RST_IN CLK_IN RRST_IN RAMP_EN_IN BUS_IN0 BUS_IN1 BUS_IN2 BUS_IN3 BUS_IN4 BUS_IN5 BUS_IN6 BUS_IN7
+ PRE_B SMP_B HRST_B RST CMP_CLK RRST_B RAMP_EN BUS0 BUS1 BUS2 BUS3 BUS4 BUS5 BUS6 BUS7 VDD VSS

* phase lines
* One sg13g2_buf_16 gave 0.24 ns at the far end of PRE_B and HRST_B at ss, so those take two in
* parallel, inputs and outputs joined. m = k stands for k cells side by side with inputs and outputs
* joined: ngspice scales every device and capacitor of the cell by k, which gave the same edge as
* k instances on 400 fF to the printed 0.001 ps, and evaluates the cell once.
Xpre PRE_B PRE_IN VDD VSS sg13g2_buf_16 m=2
Xsmp SMP_B SMP_IN VDD VSS sg13g2_buf_16 m=2
Xhrst HRST_B HRST_IN VDD VSS sg13g2_buf_16 m=2
Xrst RST RST_IN VDD VSS sg13g2_buf_16

* comparator clock line, 0.5 pF of line and 64 clock-gate pins (one buf_16 gave 0.31 ns at ss)
Xclock CMP_CLK CLK_IN VDD VSS sg13g2_buf_16 m=3

* count bus, 0.33 pF a line (one buf_16 gave 0.27 ns at ss)
Xbus0 BUS0 BUS_IN0 VDD VSS sg13g2_buf_16 m=2
Xbus1 BUS1 BUS_IN1 VDD VSS sg13g2_buf_16 m=2
Xbus2 BUS2 BUS_IN2 VDD VSS sg13g2_buf_16 m=2
Xbus3 BUS3 BUS_IN3 VDD VSS sg13g2_buf_16 m=2
Xbus4 BUS4 BUS_IN4 VDD VSS sg13g2_buf_16 m=2
Xbus5 BUS5 BUS_IN5 VDD VSS sg13g2_buf_16 m=2
Xbus6 BUS6 BUS_IN6 VDD VSS sg13g2_buf_16 m=2
Xbus7 BUS7 BUS_IN7 VDD VSS sg13g2_buf_16 m=2

* local to the ramp: the reset switch's gate (about 70 fF) and the steering pair
Xrrst RRST_B RRST_IN VDD VSS sg13g2_buf_2
Xramp_en RAMP_EN RAMP_EN_IN VDD VSS sg13g2_buf_1
.ends bank_drivers
