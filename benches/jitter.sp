* ring3 period jitter at mid input from trnoise current sources sized against .noise, kicked
.include ring3_span.inc
.param rest_v=0.6
.param amplitude=0
.param nstep=20p
.csparam noise_step={nstep}

vring vddr 0 {vdd}
vdig vdig 0 {vdd}
vctl vin 0 {(vin_lo + vin_hi) / 2} ac 1
xdut vin ph0 ph1 ph2 vddr 0 ring3
xff0 0 ph0 0 0 vdig vdig q0 sky130_fd_sc_hd__dfxtp_1
xff1 0 ph1 0 0 vdig vdig q1 sky130_fd_sc_hd__dfxtp_1
xff2 0 ph2 0 0 vdig vdig q2 sky130_fd_sc_hd__dfxtp_1
ikick 0 ph0 pulse(0 200u 0 1p 1p 20p 1)
inoise0 0 ph0 dc 0 trnoise({amplitude} {nstep} 0 0)
inoise1 0 ph1 dc 0 trnoise({amplitude} {nstep} 0 0)
inoise2 0 ph2 dc 0 trnoise({amplitude} {nstep} 0 0)

* a second ring with every phase held at the rest point of the first; the noise of the current into vrest,
* sensed as a voltage across 1 ohm, is the drain noise of three cells at their switching point
vheld vheld 0 {vdd}
xheld vin held held held vheld 0 ring3
vrest held 0 {rest_v}
hsense sense 0 vrest 1

.control
set wr_singlescale
set wr_vecnames
op
let rest = v(ph0)
echo "$&rest" > jitter_noise
alterparam rest_v = $&rest
reset
noise v(sense) vctl dec 1 1g 1g
setplot noise1
let density = onoise_spectrum * onoise_spectrum / 3
let step = noise_step
let amplitude = sqrt(density / (2 * step))
echo "$&density $&amplitude" >> jitter_noise
alterparam amplitude = $&amplitude
reset
tran 10p 450n
wrdata jitter_0 v(vin) v(ph0) i(vring)
.endc
.end
