* vga gain and common mode over the control range, the common-mode loop's return, and a supply ramp with no .ic
.include ring3_span.inc
.include vga_bias.inc
.param vcm_v={(vin_lo + vin_hi) / 2}
.param ictrl_a={ictrl_lo}
.param acd=1 acc=0
.csparam ilo={ictrl_lo}
.csparam ihi={ictrl_hi}
.csparam vcmv={vcm_v}

* the supply and the control current ramp up together in the transient; op and ac take the dc values
vdda vdda 0 dc {vdd} pwl(0 0 100n {vdd})
ictl vdda ictrl dc {ictrl_a} pwl(0 0 100n {ictrl_a})
vref vcm 0 dc {vcm_v} ac {acc}
vip inp 0 dc {vicm} ac {acd / 2}
vin inn 0 dc {vicm} ac {-acd / 2}
xdut inp inn outp outn vcm ictrl vdda 0 vga

* both ring inputs as the load, rings unpowered
vring vddr 0 0
xringp outp pp0 pp1 pp2 vddr 0 ring3
xringn outn pn0 pn1 pn2 vddr 0 ring3

.control
set wr_singlescale
set wr_vecnames
let k = 0
let npts = 5
while k < npts
  let i = ilo * (ihi / ilo) ^ (k / (npts - 1))
  alterparam ictrl_a = $&i
  reset
  op
  let cm = (v(outp) + v(outn)) / 2
  let idd = -i(vdda)
  set cm_v = "$&cm"
  set idd_a = "$&idd"
  set i_a = "$&i"
  ac lin 1 1e6 1e6
  let gain = db(v(outp) - v(outn))
  let g = gain
  echo "$&k $i_a $&g $cm_v $&vcmv $idd_a" >> gain_points
  let k = k + 1
end

* common-mode return at the greatest control
alterparam ictrl_a = $&ihi
alterparam acd = 0
alterparam acc = 1
reset
ac dec 20 1e4 1e10
let h = (v(outp) + v(outn)) / 2 / v(vcm)
wrdata gain_cmloop h

* supply ramps at the least and the greatest control
alterparam acd = 1
alterparam acc = 0
alterparam ictrl_a = $&ilo
reset
tran 0.2n 1200n
wrdata gain_ramp_lo v(vdda) v(outp) v(outn) v(vcm)
alterparam ictrl_a = $&ihi
reset
tran 0.2n 1200n
wrdata gain_ramp_hi v(vdda) v(outp) v(outn) v(vcm)
.endc
.end
