* ring3 at mid input for the mismatch samples, kicked
.include ring3_span.inc

vring vddr 0 {vdd}
vdig vdig 0 {vdd}
vctl vin 0 {(vin_lo + vin_hi) / 2}
xdut vin ph0 ph1 ph2 vddr 0 ring3
xff0 0 ph0 0 0 vdig vdig q0 sky130_fd_sc_hd__dfxtp_1
xff1 0 ph1 0 0 vdig vdig q1 sky130_fd_sc_hd__dfxtp_1
xff2 0 ph2 0 0 vdig vdig q2 sky130_fd_sc_hd__dfxtp_1
ikick 0 ph0 pulse(0 200u 0 1p 1p 20p 1)

.save v(vin) v(ph0) i(vring)

* the least run of the benches, the 4 ns settling time and two periods at 100 MHz, and a 3 ps step, because the
* 40 samples make this bench the costliest of a sign-off
.control
set wr_singlescale
set wr_vecnames
tran 3p 24n
wrdata mc_0 v(vin) v(ph0) i(vring)
.endc
.end
