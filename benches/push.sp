* ring3 supply pushing at mid input and both span ends, kicked
.include ring3_span.inc
.param vin_v={(vin_lo+vin_hi)/2}
.param vddr_v={vdd}
.csparam vlo={vin_lo}
.csparam vhi={vin_hi}
.csparam vnom={vdd}

vring vddr 0 {vddr_v}
vdig vdig 0 {vdd}
vctl vin 0 {vin_v}
xdut vin ph0 ph1 ph2 vddr 0 ring3
xff0 0 ph0 0 0 vdig vdig q0 sky130_fd_sc_hd__dfxtp_1
xff1 0 ph1 0 0 vdig vdig q1 sky130_fd_sc_hd__dfxtp_1
xff2 0 ph2 0 0 vdig vdig q2 sky130_fd_sc_hd__dfxtp_1
ikick 0 ph0 pulse(0 200u 0 1p 1p 20p 1)

.save v(vin) v(ph0) i(vring)

* runs 0 to 5 step the ring supply by -60 mV and +60 mV at mid input, vin_lo and vin_hi;
* runs 6 and 7 hold it at vdd at vin_lo and vin_hi for the KVCO.
* The runs at vin_lo, the slowest input, run 40 ns, which the slow-cold crossed corner needs; the runs at mid
* input and vin_hi run 24 ns, the mc bench's length, and held at least 5 whole periods at every corner tried
* (doc/benches.md)
.control
set wr_singlescale
set wr_vecnames
let k = 0
while k < 8
  let v = (vlo + vhi) / 2
  let stop = 24e-9
  if k = 2 | k = 3 | k = 6
    let v = vlo
    let stop = 40e-9
  end
  if k = 4 | k = 5 | k = 7
    let v = vhi
  end
  let s = vnom
  if k < 6
    let s = vnom + 0.06 * (2 * (k % 2) - 1)
  end
  alterparam vin_v = $&v
  alterparam vddr_v = $&s
  reset
  tran 2p $&stop
  wrdata push_$&k v(vin) v(ph0) i(vring)
  if k = 0
    echo "$&k $&v $&s" > push_runs
  else
    echo "$&k $&v $&s" >> push_runs
  end
  let k = k + 1
end
.endc
.end
