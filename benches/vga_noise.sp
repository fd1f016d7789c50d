* vga input-referred noise at the greatest control
.include ring3_span.inc
.include vga_bias.inc
.param vcm_v={(vin_lo + vin_hi) / 2}

vdda vdda 0 dc {vdd}
ictl vdda ictrl dc {ictrl_hi}
vref vcm 0 dc {vcm_v}
vip inp 0 dc {vicm} ac 1
vin inn 0 dc {vicm}
xdut inp inn outp outn vcm ictrl vdda 0 vga

* both ring inputs as the load, rings unpowered
vring vddr 0 0
xringp outp pp0 pp1 pp2 vddr 0 ring3
xringn outn pn0 pn1 pn2 vddr 0 ring3

.control
set wr_singlescale
set wr_vecnames
op
* one pair device and the two load devices on its side; the instance names are the schematic's
let gm_pair = @m.xdut.xp1.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_pair = @m.xdut.xp1.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_load = @m.xdut.xln_0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xln_1.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "$&gm_pair $&id_pair $&gm_load" > noise_op
noise v(outp,outn) vip dec 20 1meg 20meg
setplot noise1
wrdata noise_0 inoise_spectrum onoise_spectrum
.endc
.end
