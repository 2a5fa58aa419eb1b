comparator: decisions at 1 mV, hold through reset, power, kickback and offset
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd={vdd}
.options method=gear reltol=1e-4

* input levels
* The high level sits 0.52 V under VDD. At ss, 0 C the input pair is then deep in weak
* inversion and a 1 mV decision is not done within the 2.5 ns clock-high phase, which
* shows as errors at that corner.
.param cm_low=0.05
.param cm_high={vdd-0.52}
.param cm_mid={vdd-0.75}

* supplies
* The clock buffer and the flop load have their own sources, so the comparator's
* share of the power can be read apart from the buffer's.
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vlogic vlogic 0 {vdd}

* clock, 200 MHz
Vclk clk_src 0 pulse(0 {vdd} 1n 70p 70p 2.43n 5n)
Xclkbuf clk clk_src vbuf 0 sg13g2_buf_1

* input levels and differential
* Edges 0 to 7 run at cm_low and edges 10 to 17 at cm_high with the pattern + - + + - - + -
* (1 mV). From edge 20 the differential ramps 2 mV an edge from -30 mV at cm_mid.
Vcm cm 0 pwl(0 {cm_low} 39n {cm_low} 42n {cm_high} 89n {cm_high} 92n {cm_mid})
Vhalf half 0 pwl(0 0.5m
+ 4n 0.5m 4.05n -0.5m 9n -0.5m 9.05n 0.5m 19n 0.5m 19.05n -0.5m
+ 29n -0.5m 29.05n 0.5m 34n 0.5m 34.05n -0.5m
+ 49n -0.5m 49.05n 0.5m 54n 0.5m 54.05n -0.5m 59n -0.5m 59.05n 0.5m
+ 69n 0.5m 69.05n -0.5m 79n -0.5m 79.05n 0.5m 84n 0.5m 84.05n -0.5m
+ 89n -0.5m 89.05n -15m 101n -15m 251n 15m)
Eplus inp_src cm half 0 1
Eminus inn_src cm half 0 -1

* source impedance, 40 kOhm of rhigh for each follower's output resistance
XRinp inp_src inp 0 rhigh w=0.5u l=12.1u
XRinn inn_src inn 0 rhigh w=0.5u l=12.1u
Cwire_inp inp 0 3f
Cwire_inn inn 0 3f

* device under test
Xdut inp inn clk out vdd 0 comparator

* load, one flop input and the route to it
Xflop q_unused vlogic out vlogic vlogic 0 sg13g2_dfrbpq_1
Cwire_out out 0 3f

.control
set num_threads=1
tran 10p 258n

let vsupply = v(vdd)[0]
let mid = vsupply/2
let high_rail = 0.9*vsupply
let low_rail = 0.1*vsupply
compose expected values 1 0 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 0
compose checked values 1 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 1

let errors = 0
let unsettled = 0
let glitches = 0
let hold_fail = 0
let decide = 0
let kick = 0
let kick_diff = 0
let kick_p = v(inp) - v(inp_src)
let kick_n = v(inn) - v(inn_src)
let kick_d = kick_p - kick_n

* decisions at 1 mV
let k = 0
while k < 18
  if checked[k] = 1
    let t_edge = 1n + 5n*k - 0.2n
    meas tran t_clk when v(clk)=$&mid rise=1 td=$&t_edge
    let t_settle = t_clk + 2n
    let t_next = t_clk + 4.95n
    let t_high_end = t_clk + 2.9n
    let t_before = t_clk - 0.3n
    meas tran v_start find v(out) at=$&t_clk
    meas tran v_settle find v(out) at=$&t_settle
    meas tran v_min min v(out) from=$&t_settle to=$&t_next
    meas tran v_max max v(out) from=$&t_settle to=$&t_next
    meas tran v_min_early min v(out) from=$&t_clk to=$&t_settle
    meas tran v_max_early max v(out) from=$&t_clk to=$&t_settle
    meas tran kp max kick_p from=$&t_before to=$&t_high_end
    meas tran kpm min kick_p from=$&t_before to=$&t_high_end
    meas tran kn max kick_n from=$&t_before to=$&t_high_end
    meas tran knm min kick_n from=$&t_before to=$&t_high_end
    meas tran kd max kick_d from=$&t_before to=$&t_high_end
    meas tran kdm min kick_d from=$&t_before to=$&t_high_end
    if kp > kick
      let kick = kp
    end
    if -kpm > kick
      let kick = -kpm
    end
    if kn > kick
      let kick = kn
    end
    if -knm > kick
      let kick = -knm
    end
    if kd > kick_diff
      let kick_diff = kd
    end
    if -kdm > kick_diff
      let kick_diff = -kdm
    end
    let wanted = expected[k]
    let previous = 2
    if k > 0
      let previous = expected[k - 1]
    end
    if wanted = 1
      if v_settle < mid
        let errors = errors + 1
      else
        if v_settle < high_rail
          let unsettled = unsettled + 1
        end
        if v_min < high_rail
          let hold_fail = hold_fail + 1
        end
        if v_start < mid
          meas tran t_out when v(out)=$&mid rise=1 td=$&t_clk
          if t_out - t_clk > decide
            let decide = t_out - t_clk
          end
        end
        if previous = 1
          if v_min_early < high_rail
            let glitches = glitches + 1
          end
        end
      end
    else
      if v_settle > mid
        let errors = errors + 1
      else
        if v_settle > low_rail
          let unsettled = unsettled + 1
        end
        if v_max > low_rail
          let hold_fail = hold_fail + 1
        end
        if v_start > mid
          meas tran t_out when v(out)=$&mid fall=1 td=$&t_clk
          if t_out - t_clk > decide
            let decide = t_out - t_clk
          end
        end
        if previous = 0
          if v_max_early > low_rail
            let glitches = glitches + 1
          end
        end
      end
    end
  end
  let k = k + 1
end

* energy per clocked cycle, the worse of the two levels
meas tran i_low avg i(vdd) from=0.8n to=40.8n
meas tran i_high avg i(vdd) from=50.8n to=90.8n
meas tran ib_low avg i(vbuf) from=0.8n to=40.8n
meas tran ib_high avg i(vbuf) from=50.8n to=90.8n
let e_cmp = -i_low*vsupply*5n
if i_high < i_low
  let e_cmp = -i_high*vsupply*5n
end
let e_buf = -ib_low*vsupply*5n
if ib_high < ib_low
  let e_buf = -ib_high*vsupply*5n
end

* idle current, read at the end of reset phases
meas tran i_idle_low avg i(vdd) from=25.4n to=25.9n
meas tran i_idle_high avg i(vdd) from=75.4n to=75.9n
meas tran ib_idle avg i(vbuf) from=75.4n to=75.9n
let p_idle_cmp = -i_idle_low*vsupply
if i_idle_high < i_idle_low
  let p_idle_cmp = -i_idle_high*vsupply
end
let p_idle_buf = -ib_idle*vsupply

* average power, clocked 264 of 320 cycles at 200 MHz
let p_cmp = (264*e_cmp + 56*5n*p_idle_cmp)/1.6u
let p_all = (264*(e_cmp + e_buf) + 56*5n*(p_idle_cmp + p_idle_buf))/1.6u

* offset from the ramp, first edge that reads 1
meas tran t_flip when v(out)=$&mid rise=1 td=100n
let edge = floor((t_flip - 1n)/5n)
let offset = -30m + (edge - 20)*2m - 1m

let hold_ok = 0
if hold_fail = 0
  let hold_ok = 1
end
let decide_ns = decide*1e9
let power_uw = p_all*1e6
let power_cmp_uw = p_cmp*1e6
let energy_fj = (e_cmp + e_buf)*1e15
let energy_cmp_fj = e_cmp*1e15
let kick_mv = kick*1e3
let kick_diff_mv = kick_diff*1e3
let offset_mv = offset*1e3
echo "hold_ok = $&hold_ok"
echo "errors = $&errors"
echo "unsettled = $&unsettled"
echo "glitches = $&glitches"
echo "decide_ns = $&decide_ns"
echo "power_uw = $&power_uw"
echo "power_cmp_uw = $&power_cmp_uw"
echo "energy_fj = $&energy_fj"
echo "energy_cmp_fj = $&energy_cmp_fj"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
