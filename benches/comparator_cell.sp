comparator with its drawn followers: 1 mV decisions at the N1 levels of codes 10, 128 and 245
.param vdd={vdd}
.param level_high={vdd-0.02} level_mid={vdd-0.25} level_low={vdd-0.45}
.options method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vfol vfol 0 {vdd}
Vbuf vbuf 0 {vdd}
Vlogic vlogic 0 {vdd}

* clock, 200 MHz, evaluating while high
Vclk clk_src 0 pulse(0 {vdd} 1n 70p 70p 2.43n 5n)
Xclkbuf clk clk_src vbuf 0 sg13g2_buf_1

* inputs
* Ten edges at each level: two to settle, then 1 mV decisions with the pattern + - + + - - + -.
Vlevel level 0 pwl(0 {level_high} 49n {level_high} 50n {level_mid} 99n {level_mid} 100n {level_low})
Vhalf_p inp_src level pwl(0 0.5m
+ 14n 0.5m 14.05n -0.5m 19n -0.5m 19.05n 0.5m 29n 0.5m 29.05n -0.5m 39n -0.5m 39.05n 0.5m 44n 0.5m 44.05n -0.5m
+ 59n -0.5m 59.05n 0.5m 64n 0.5m 64.05n -0.5m 69n -0.5m 69.05n 0.5m 79n 0.5m 79.05n -0.5m 89n -0.5m 89.05n 0.5m
+ 94n 0.5m 94.05n -0.5m 109n -0.5m 109.05n 0.5m 114n 0.5m 114.05n -0.5m 119n -0.5m 119.05n 0.5m 129n 0.5m
+ 129.05n -0.5m 139n -0.5m 139.05n 0.5m 144n 0.5m 144.05n -0.5m)
Vhalf_n level inn_src pwl(0 0.5m
+ 14n 0.5m 14.05n -0.5m 19n -0.5m 19.05n 0.5m 29n 0.5m 29.05n -0.5m 39n -0.5m 39.05n 0.5m 44n 0.5m 44.05n -0.5m
+ 59n -0.5m 59.05n 0.5m 64n 0.5m 64.05n -0.5m 69n -0.5m 69.05n 0.5m 79n 0.5m 79.05n -0.5m 89n -0.5m 89.05n 0.5m
+ 94n 0.5m 94.05n -0.5m 109n -0.5m 109.05n 0.5m 114n 0.5m 114.05n -0.5m 119n -0.5m 119.05n 0.5m 129n 0.5m
+ 129.05n -0.5m 139n -0.5m 139.05n 0.5m 144n 0.5m 144.05n -0.5m)

* hold-node-like sources: a few kOhm of rppd onto the 32 fF of C_hold
XRsig inp_src n1 0 rppd w=0.5u l=5u
XRramp inn_src vramp 0 rppd w=0.5u l=5u
XCsig n1 0 cap_cmim w=4.6u l=4.6u
XCramp vramp 0 cap_cmim w=4.6u l=4.6u

* the two followers that drive the comparator in the column, their sinks on a 1 uA diode
Iref vfol vbn 1u
XMbias vbn vbn 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Xsignal n1 inp vbn vfol 0 follower
Xramp_side vramp inn vbn vfol 0 follower
Cwire_inp inp 0 5f
Cwire_inn inn 0 5f

Xdut inp inn clk out vdd 0 comparator

* load, one flop input and the route to it
Xflop q_unused vlogic out vlogic vlogic 0 sg13g2_dfrbpq_1
Cwire_out out 0 3f

.control
set num_threads=1
save v(clk) v(out) v(vdd)
tran 10p 152n
let mid = v(vdd)[0]/2
compose expected values 1 0 1 1 0 0 1 0
let errors = 0

* decisions, read 2 ns after each rising clock edge
let level = 0
while level < 3
  let j = 0
  while j < 8
    let k = 10*level + j + 2
    let t_edge = 1n + 5n*k - 0.2n
    meas tran t_clk when v(clk)=$&mid rise=1 td=$&t_edge
    let t_read = t_clk + 2.6n
    meas tran v_read find v(out) at=$&t_read
    if expected[j] = 1
      if v_read < mid
        let errors = errors + 1
      end
    else
      if v_read > mid
        let errors = errors + 1
      end
    end
    let j = j + 1
  end
  let level = level + 1
end

echo "errors = $&errors"
.endc
.end
