* vga differential output offset at zero input and the greatest control, one mismatch sample a run
.include ring3_span.inc
.include vga_bias.inc
.param vcm_v={(vin_lo + vin_hi) / 2}

vdda vdda 0 dc {vdd}
ictl vdda ictrl dc {ictrl_hi}
vref vcm 0 dc {vcm_v}
vip inp 0 dc {vicm}
vin inn 0 dc {vicm}
xdut inp inn outp outn vcm ictrl vdda 0 vga

* both ring inputs as the load, rings unpowered
vring vddr 0 0
xringp outp pp0 pp1 pp2 vddr 0 ring3
xringn outn pn0 pn1 pn2 vddr 0 ring3

.control
op
let vos_out_mv = 1000 * (v(outp) - v(outn))
print vos_out_mv
.endc
.end
