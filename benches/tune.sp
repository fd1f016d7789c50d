* ring3 tuning sweep, kicked, at evenly spaced inputs over the span
.include ring3_span.inc
.param points=7
.param vin_v={(vin_lo+vin_hi)/2}
.csparam npts={points}
.csparam vlo={vin_lo}
.csparam vhi={vin_hi}

vring vddr 0 {vdd}
vdig vdig 0 {vdd}
vctl vin 0 {vin_v}
xdut vin ph0 ph1 ph2 vddr 0 ring3
xff0 0 ph0 0 0 vdig vdig q0 sky130_fd_sc_hd__dfxtp_1
xff1 0 ph1 0 0 vdig vdig q1 sky130_fd_sc_hd__dfxtp_1
xff2 0 ph2 0 0 vdig vdig q2 sky130_fd_sc_hd__dfxtp_1
ikick 0 ph0 pulse(0 200u 0 1p 1p 20p 1)

.control
set wr_singlescale
set wr_vecnames
let k = 0
while k < npts
  let v = vlo + k * (vhi - vlo) / (npts - 1)
  alterparam vin_v = $&v
  reset
* a 3 ps step moves no figure of ring3 by more than 0.3 % against 2 ps
  tran 3p 40n
  wrdata tune_$&k v(vin) v(ph0) v(ph1) v(ph2) i(vring)
  let k = k + 1
end
echo "$&npts" > tune_points
.endc
.end
