* Bench drivers of the whole column: 200 MHz clock, reset, row select and FG reset request
* They run from their own supply, so that the column's supply current is the column's alone.
* RST_N rises while the clock is low, and cycle 0 of the first conversion starts at the next rising edge (t0).

Vdrive drive 0 {vdd}
Vclock clock_in 0 PULSE(0 {vdd} 0 50p 50p 2.45n 5n)
Xclock clk clock_in drive 0 sg13g2_buf_4
Vreset reset_in 0 PWL(0 0 {t0 - 1.5n} 0 {t0 - 1.45n} {vdd})
Xreset rst_n reset_in drive 0 sg13g2_buf_1
Vselect select_in 0 {vdd}
Xselect sel select_in drive 0 sg13g2_buf_1
Vrequest request_in 0 PWL(0 0 {t_request} 0 {t_request + 100p} {vdd} {t_request + 100n} {vdd} {t_request + 100.1n} 0)
Xrequest fgrst request_in drive 0 sg13g2_buf_1
