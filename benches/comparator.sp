comparator: 1 mV decisions at the ramp follower's levels for codes 10, 128 and 245, hold, power and offset
.include benches/bank_lines.inc
.include benches/bank_ramp.inc
.param vdd={vdd}
.options method=gear reltol=1e-4

* levels, set from the ramp run below
.param clocked=0 level_10=1 level_128=0.8 level_245=0.6

* supplies
* The followers, clock buffer and flop load have their own sources, so that the comparator's
* share of the power can be read apart.
Vdd vdd 0 {vdd}
Vfol vfol 0 {vdd}
Vbuf vbuf 0 {vdd}
Vlogic vlogic 0 {vdd}

* bias and its replica-like load
Iref vfol iref 1u
Xbias iref vbn irep vfol 0 bias
XRC irep irep rc 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRI rc rc rs 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRS rs vfol 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ramp, run alone first to find the levels: reset to 100 ns, then 258 cycles
Vrrst rrst_in 0 pwl(0 0 100n 0 100.08n {vdd})
Vren ren_in 0 pwl(0 0 137.5n 0 137.58n {vdd})
Xbuf_rrst rrst_b rrst_in vfol 0 sg13g2_buf_1
Xbuf_ren ramp_en ren_in vfol 0 sg13g2_buf_1
Xramp vramp rrst_b ramp_en vbn vfol 0 bank_ramp
Xramp_follower vramp vr_ramp vbn vfol 0 follower
XLP vfol vr_ramp vfol vfol sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Cwire_ramp vr_ramp 0 5f

* clock, 200 MHz
Vclk clk_src 0 pulse(0 {vdd*clocked} 1n 70p 70p 2.43n 5n)
Xclkbuf clk clk_src vbuf 0 sg13g2_buf_1

* follower inputs
* Ten edges at each level: two to settle, then 1 mV decisions with the pattern + - + + - - + -.
* Each pattern step comes 0.3 ns after the clock edge before the one it is for, so that it has
* 4.7 ns to settle through the hold-node source (about 2.3 ns): stepped 2 ns before the edge,
* the inputs still carried the old sign there.
* From edge 30 the difference ramps 1 mV an edge from -15 mV at the code 128 level.
Vlevel level 0 pwl(0 {level_10} 49n {level_10} 50n {level_128} 99n {level_128} 100n {level_245}
+ 149n {level_245} 150n {level_128})
Vhalf half 0 pwl(0 0.5m
+ 11.3n 0.5m 11.35n -0.5m 16.3n -0.5m 16.35n 0.5m 26.3n 0.5m 26.35n -0.5m 36.3n -0.5m 36.35n 0.5m 41.3n 0.5m 41.35n -0.5m
+ 56.3n -0.5m 56.35n 0.5m 61.3n 0.5m 61.35n -0.5m 66.3n -0.5m 66.35n 0.5m 76.3n 0.5m 76.35n -0.5m 86.3n -0.5m 86.35n 0.5m
+ 91.3n 0.5m 91.35n -0.5m 106.3n -0.5m 106.35n 0.5m 111.3n 0.5m 111.35n -0.5m 116.3n -0.5m 116.35n 0.5m 126.3n 0.5m
+ 126.35n -0.5m 136.3n -0.5m 136.35n 0.5m 144n 0.5m 144.05n -7.5m 154n -7.5m 304n 7.5m)
Esignal sig_src level half 0 1
Eramp ramp_src level half 0 -1

* source impedance of the hold node and the ramp capacitor
XRsig sig_src n1 0 rhigh w=0.5u l=12.1u
XRramp ramp_src vramp_held 0 rhigh w=0.5u l=12.1u
XCsig n1 0 cap_cmim w=4.6u l=4.6u
XCramp vramp_held 0 cap_cmim w=4.6u l=4.6u

* the two followers and the device under test
Xsignal n1 vs vbn vfol 0 follower
Xramp_side vramp_held vr vbn vfol 0 follower
Cwire_vs vs 0 5f
Cwire_vr vr 0 5f
Xdut vs vr clk out vdd 0 comparator

* load, one flop input and the route to it
Xflop q_unused vlogic out vlogic vlogic 0 sg13g2_dfrbpq_1
Cwire_out out 0 3f

.control
set num_threads=1

* ramp levels at codes 10, 128 and 245
save v(vramp) v(ramp_en)
tran 0.1n 1.45u
let half_supply = v(vramp)[0]/2
meas tran t_start when v(ramp_en)=$&half_supply rise=1
meas tran ramp_10 find v(vramp) at=$&t_start+50n
meas tran ramp_128 find v(vramp) at=$&t_start+640n
meas tran ramp_245 find v(vramp) at=$&t_start+1225n
let level_10_mv = ramp_10*1e3
let level_128_mv = ramp_128*1e3
let level_245_mv = ramp_245*1e3
set level_10_mv = $&level_10_mv
set level_128_mv = $&level_128_mv
set level_245_mv = $&level_245_mv
alterparam level_10 = $&ramp_10
alterparam level_128 = $&ramp_128
alterparam level_245 = $&ramp_245
alterparam clocked = 1
reset

save v(clk) v(out) v(vs) v(vr) i(vdd) i(vbuf) v(vdd)
tran 10p 314n
let vsupply = v(vdd)[0]
meas tran vs_10 find v(vs) at=9n
meas tran vs_128 find v(vs) at=59n
meas tran vs_245 find v(vs) at=109n
let mid = vsupply/2
let high_rail = 0.9*vsupply
let low_rail = 0.1*vsupply
compose expected values 1 0 1 1 0 0 1 0
let errors = 0
let unsettled = 0
let glitches = 0
let hold_fail = 0
let decide = 0
let overdrive = 1

* decisions at 1 mV
* Each is read 2.6 ns after its clock edge, once the StrongARM has started its reset: the NAND
* latch then holds what was decided while CLK was high, and the synchroniser samples it at the
* next rising edge.
let level = 0
while level < 3
  let j = 0
  while j < 8
    let k = 10*level + j + 2
    let t_edge = 1n + 5n*k - 0.2n
    meas tran t_clk when v(clk)=$&mid rise=1 td=$&t_edge
    let t_settle = t_clk + 2.6n
    let t_next = t_clk + 4.95n
    meas tran v_start find v(out) at=$&t_clk
    meas tran vs_edge find v(vs) at=$&t_clk
    meas tran vr_edge find v(vr) at=$&t_clk
    if abs(vs_edge - vr_edge) < overdrive
      let overdrive = abs(vs_edge - vr_edge)
    end
    meas tran v_settle find v(out) at=$&t_settle
    meas tran v_min min v(out) from=$&t_settle to=$&t_next
    meas tran v_max max v(out) from=$&t_settle to=$&t_next
    meas tran v_min_early min v(out) from=$&t_clk to=$&t_settle
    meas tran v_max_early max v(out) from=$&t_clk to=$&t_settle
    let wanted = expected[j]
    let previous = 2
    if j > 0
      let previous = expected[j - 1]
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
    let j = j + 1
  end
  let level = level + 1
end

* energy per clocked cycle, the worst of the three levels
meas tran i_10 avg i(vdd) from=10.8n to=50.8n
meas tran i_128 avg i(vdd) from=60.8n to=100.8n
meas tran i_245 avg i(vdd) from=110.8n to=150.8n
meas tran ib_128 avg i(vbuf) from=60.8n to=100.8n
let i_worst = i_10
if i_128 < i_worst
  let i_worst = i_128
end
if i_245 < i_worst
  let i_worst = i_245
end
let e_cmp = -i_worst*vsupply*5n
let e_buf = -ib_128*vsupply*5n

* idle current, read at the end of a reset phase
meas tran i_idle avg i(vdd) from=95.4n to=95.9n
meas tran ib_idle avg i(vbuf) from=95.4n to=95.9n
let p_idle_cmp = -i_idle*vsupply
let p_idle_buf = -ib_idle*vsupply

* average power, clocked 264 of 320 cycles at 200 MHz
let p_cmp = (264*e_cmp + 56*5n*p_idle_cmp)/1.6u
let p_all = (264*(e_cmp + e_buf) + 56*5n*(p_idle_cmp + p_idle_buf))/1.6u

* offset at the code 128 level, first edge that reads 1
* The difference is read at the comparator's inputs, because the hold-node source lags the
* 1 mV-an-edge ramp by about 0.2 mV; the trip lies half a step below it.
meas tran t_flip when v(out)=$&mid rise=1 td=155n
let edge = floor((t_flip - 1n)/5n)
let t_flip_edge = 1n + 5n*edge
meas tran vs_flip find v(vs) at=$&t_flip_edge
meas tran vr_flip find v(vr) at=$&t_flip_edge
let offset = vs_flip - vr_flip - 0.5m

let hold_ok = 0
if hold_fail = 0
  let hold_ok = 1
end
let decide_ns = decide*1e9
let power_uw = p_all*1e6
let power_cmp_uw = p_cmp*1e6
let energy_fj = (e_cmp + e_buf)*1e15
let energy_cmp_fj = e_cmp*1e15
let offset_mv = offset*1e3
let overdrive_min_mv = overdrive*1e3
let input_10_mv = vs_10*1e3
let input_128_mv = vs_128*1e3
let input_245_mv = vs_245*1e3
echo "level_10_mv = $level_10_mv"
echo "level_128_mv = $level_128_mv"
echo "level_245_mv = $level_245_mv"
echo "input_10_mv = $&input_10_mv"
echo "input_128_mv = $&input_128_mv"
echo "input_245_mv = $&input_245_mv"
echo "hold_ok = $&hold_ok"
echo "errors = $&errors"
echo "unsettled = $&unsettled"
echo "glitches = $&glitches"
echo "decide_ns = $&decide_ns"
echo "power_uw = $&power_uw"
echo "power_cmp_uw = $&power_cmp_uw"
echo "energy_fj = $&energy_fj"
echo "energy_cmp_fj = $&energy_cmp_fj"
echo "offset_mv = $&offset_mv"
echo "overdrive_min_mv = $&overdrive_min_mv"
.endc
.end
