* vga distortion at 1 MHz and 500 mVpp differential output, at the least and the greatest control
.include ring3_span.inc
.include vga_bias.inc
.param vcm_v={(vin_lo + vin_hi) / 2}
.param ictrl_a={ictrl_lo}
.param amp=0.01
.csparam ilo={ictrl_lo}
.csparam ihi={ictrl_hi}

vdda vdda 0 dc {vdd}
ictl vdda ictrl dc {ictrl_a}
vref vcm 0 dc {vcm_v}
vip inp 0 dc {vicm} ac 0.5 sin({vicm} {amp / 2} 1meg)
vin inn 0 dc {vicm} ac -0.5 sin({vicm} {-amp / 2} 1meg)
xdut inp inn outp outn vcm ictrl vdda 0 vga

* both ring inputs as the load, rings unpowered
vring vddr 0 0
xringp outp pp0 pp1 pp2 vddr 0 ring3
xringn outn pn0 pn1 pn2 vddr 0 ring3

.control
set wr_singlescale
set wr_vecnames
echo 4 > thd_points
foreach tag lo hi
  set control = i$tag
  let current = $control
  alterparam ictrl_a = $&current
  reset
  ac lin 1 1e6 1e6
  * input amplitude (peak differential) for 250 mV peak output at the small-signal gain, then scaled by the swing reached
  let a = 0.25 / mag(v(outp) - v(outn))
  set amp_v = "$&a"
  foreach k 0 1 2 3
    alterparam amp = $amp_v
    reset
    tran 1n 4u 2u 1n
    let vd = v(outp) - v(outn)
    let swing = vecmax(vd) - vecmin(vd)
    wrdata thd_{$tag}_$k v(outp) v(outn) v(inp) v(inn)
    let a = $amp_v * 0.5 / swing
    set amp_v = "$&a"
  end
end
.endc
.end
