* ring3 start-up from a supply ramp, no initial condition and no kick
.include ring3_span.inc
.param vin_v={(vin_lo+vin_hi)/2}
.csparam vlo={vin_lo}
.csparam vhi={vin_hi}

vring vddr 0 pwl(0 0 1n {vdd})
vdig vdig 0 {vdd}
vctl vin 0 {vin_v}
xdut vin ph0 ph1 ph2 vddr 0 ring3
xff0 0 ph0 0 0 vdig vdig q0 sky130_fd_sc_hd__dfxtp_1
xff1 0 ph1 0 0 vdig vdig q1 sky130_fd_sc_hd__dfxtp_1
xff2 0 ph2 0 0 vdig vdig q2 sky130_fd_sc_hd__dfxtp_1
cextra ph2 0 0.3f

.control
set wr_singlescale
set wr_vecnames
let k = 0
while k < 3
  let v = vlo + k * (vhi - vlo) / 2
  alterparam vin_v = $&v
  reset
* a 3 ps step moves no figure of ring3 by more than 0.3 % against 2 ps
  tran 3p 40n
  wrdata startup_$&k v(vin) v(ph0) v(ph1) v(ph2) i(vring)
  let k = k + 1
end
.endc
.end
