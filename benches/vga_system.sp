* two ring3 on the vga outputs: frequency difference at seven inputs over 500 mVpp differential output
.include ring3_span.inc
.include vga_bias.inc
.param vcm_v={(vin_lo + vin_hi) / 2}
.param ictrl_a={ictrl_lo}
.param vid=0
.param vr={vdd}
.csparam ilo={ictrl_lo}
.csparam ihi={ictrl_hi}
.csparam vddv={vdd}

* each input is a step from zero at 0.1 ns, after the operating point at zero input has set the offset servo
vdda vdda 0 dc {vdd}
ictl vdda ictrl dc {ictrl_a}
vref vcm 0 dc {vcm_v}
vip inp 0 dc {vicm} ac 0.5 pwl(0 {vicm} 0.1n {vicm + vid / 2})
vin inn 0 dc {vicm} ac -0.5 pwl(0 {vicm} 0.1n {vicm - vid / 2})
xdut inp inn outp outn vcm ictrl vdda 0 vga

* the two rings with their flip-flop loads, kicked
vring vddr 0 {vr}
vdig vdig 0 {vdd}
xringp outp php pp1 pp2 vddr 0 ring3
xringn outn phn pn1 pn2 vddr 0 ring3
xffp0 0 php 0 0 vdig vdig qp0 sky130_fd_sc_hd__dfxtp_1
xffp1 0 pp1 0 0 vdig vdig qp1 sky130_fd_sc_hd__dfxtp_1
xffp2 0 pp2 0 0 vdig vdig qp2 sky130_fd_sc_hd__dfxtp_1
xffn0 0 phn 0 0 vdig vdig qn0 sky130_fd_sc_hd__dfxtp_1
xffn1 0 pn1 0 0 vdig vdig qn1 sky130_fd_sc_hd__dfxtp_1
xffn2 0 pn2 0 0 vdig vdig qn2 sky130_fd_sc_hd__dfxtp_1
ikickp 0 php pulse(0 200u 0 1p 1p 20p 1)
ikickn 0 phn pulse(0 200u 0 1p 1p 20p 1)

.control
set wr_singlescale
set wr_vecnames
echo 7 > system_points
foreach tag lo hi
  set control = i$tag
  let current = $control
  alterparam ictrl_a = $&current

  * full scale: step the input with the rings unpowered and scale it to +-250 mV of output, twice
  alterparam vr = 0
  reset
  ac lin 1 1e6 1e6
  let a = 0.25 / mag(v(outp) - v(outn))
  set amp_v = "$&a"
  foreach pass 1 2
    alterparam vid = $amp_v
    reset
    tran 0.1n 40n
    let top = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
    set top_v = "$&top"
    alterparam vid = -$amp_v
    reset
    tran 0.1n 40n
    let bottom = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
    let a = $amp_v * 0.5 / ($top_v - bottom)
    set amp_v = "$&a"
  end

  * seven inputs over the found span, rings running
  alterparam vr = $&vddv
  foreach k 0 1 2 3 4 5 6
    let v = $amp_v * ($k - 3) / 3
    alterparam vid = $&v
    reset
    tran 2p 40n 10n
    wrdata system_{$tag}_$k v(inp) v(inn) v(outp) v(outn) v(php) v(phn)
  end
end
.endc
.end
