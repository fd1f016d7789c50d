* ring3 beside a toggling inverter chain on a shared RC supply, kicked
.include ring3_span.inc
.param vin_v={(vin_lo+vin_hi)/2}
.param clk_v=0
.csparam vlo={vin_lo}
.csparam vhi={vin_hi}
.csparam fclk={fagg}
.csparam vnom={vdd}

vfeed feed 0 {vdd}
rsup feed vddr {rsup}
csup vddr 0 {csup}
vdig vdig 0 {vdd}
vctl vin 0 {vin_v}
xdut vin ph0 ph1 ph2 vddr 0 ring3
xff0 0 ph0 0 0 vdig vdig q0 sky130_fd_sc_hd__dfxtp_1
xff1 0 ph1 0 0 vdig vdig q1 sky130_fd_sc_hd__dfxtp_1
xff2 0 ph2 0 0 vdig vdig q2 sky130_fd_sc_hd__dfxtp_1
ikick 0 ph0 pulse(0 200u 0 1p 1p 20p 1)

* the clock has its own source; clk_v = 0 holds it low
vclk clk 0 pulse(0 {clk_v} 0 20p 20p {0.5 / fagg - 20p} {1 / fagg})
xinv0 clk 0 0 vddr vddr a1 sky130_fd_sc_hd__inv_4
cload1 a1 0 30f
xinv1 a1 0 0 vddr vddr a2 sky130_fd_sc_hd__inv_4
cload2 a2 0 30f
xinv2 a2 0 0 vddr vddr a3 sky130_fd_sc_hd__inv_4
cload3 a3 0 30f
xinv3 a3 0 0 vddr vddr a4 sky130_fd_sc_hd__inv_4
cload4 a4 0 30f
xinv4 a4 0 0 vddr vddr a5 sky130_fd_sc_hd__inv_4
cload5 a5 0 30f
xinv5 a5 0 0 vddr vddr a6 sky130_fd_sc_hd__inv_4
cload6 a6 0 30f
xinv6 a6 0 0 vddr vddr a7 sky130_fd_sc_hd__inv_4
cload7 a7 0 30f
xinv7 a7 0 0 vddr vddr a8 sky130_fd_sc_hd__inv_4
cload8 a8 0 30f
xinv8 a8 0 0 vddr vddr a9 sky130_fd_sc_hd__inv_4
cload9 a9 0 30f
xinv9 a9 0 0 vddr vddr a10 sky130_fd_sc_hd__inv_4
cload10 a10 0 30f
xinv10 a10 0 0 vddr vddr a11 sky130_fd_sc_hd__inv_4
cload11 a11 0 30f
xinv11 a11 0 0 vddr vddr a12 sky130_fd_sc_hd__inv_4
cload12 a12 0 30f
xinv12 a12 0 0 vddr vddr a13 sky130_fd_sc_hd__inv_4
cload13 a13 0 30f
xinv13 a13 0 0 vddr vddr a14 sky130_fd_sc_hd__inv_4
cload14 a14 0 30f
xinv14 a14 0 0 vddr vddr a15 sky130_fd_sc_hd__inv_4
cload15 a15 0 30f
xinv15 a15 0 0 vddr vddr a16 sky130_fd_sc_hd__inv_4
cload16 a16 0 30f

.save v(vin) v(ph0) v(vddr) i(vfeed)

* inputs 0 to 2 are vin_lo, mid input and vin_hi; inputs 3 and 4 are where the idle ring runs nearest to
* fagg and 2 fagg, interpolated between the first three. Each input runs with the chain held, then toggling.
.control
set wr_singlescale
set wr_vecnames
let inputs = vector(5)
let rates = vector(5)
let inputs[0] = vlo
let inputs[1] = (vlo + vhi) / 2
let inputs[2] = vhi
let k = 0
while k < 5
  if k > 2
    let target = (k - 2) * fclk
    let best = inputs[0]
    let gap = abs(rates[0] - target)
    let j = 1
    while j < 3
      if abs(rates[j] - target) < gap
        let gap = abs(rates[j] - target)
        let best = inputs[j]
      end
      let i = j - 1
      if (rates[i] - target) * (rates[j] - target) < 0
        let gap = 0
        let best = inputs[i] + (target - rates[i]) * (inputs[j] - inputs[i]) / (rates[j] - rates[i])
      end
      let j = j + 1
    end
    let inputs[k] = best
  end
  let v = inputs[k]
  alterparam vin_v = $&v
  alterparam clk_v = 0
  reset
  tran 10p 40n
  wrdata agg_off_$&k v(vin) v(ph0) i(vfeed) v(vddr)
  meas tran idle_top_v max v(ph0) from=20n to=40n
  meas tran idle_bottom_v min v(ph0) from=20n to=40n
  let rates[k] = 0
  if idle_top_v - idle_bottom_v > 0.3 * vnom
    let level = (idle_top_v + idle_bottom_v) / 2
    meas tran idle_rise1_s when v(ph0)=$&level rise=1 td=8n
    meas tran idle_rise6_s when v(ph0)=$&level rise=6 td=8n
    let rates[k] = 5 / (idle_rise6_s - idle_rise1_s)
  end
  alterparam clk_v = $&vnom
  reset
  tran 10p 40n
  wrdata agg_on_$&k v(vin) v(ph0) i(vfeed) v(vddr)
  if k = 0
    echo "$&k $&v" > agg_runs
  else
    echo "$&k $&v" >> agg_runs
  end
  destroy all
  let k = k + 1
end
.endc
.end
