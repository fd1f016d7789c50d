* vga gain at 2 MHz and 20 MHz in one run at the greatest control, both rings running
.include ring3_span.inc
.include vga_bias.inc
.param vcm_v={(vin_lo + vin_hi) / 2}
.param tone=4m

vdda vdda 0 dc {vdd}
ictl vdda ictrl dc {ictrl_hi}
vref vcm 0 dc {vcm_v}
vip inp inp20 sin({vicm} {tone / 2} 2meg)
vip20 inp20 0 sin(0 {tone / 2} 20meg)
vin inn inn20 sin({vicm} {-tone / 2} 2meg)
vin20 inn20 0 sin(0 {-tone / 2} 20meg)
xdut inp inn outp outn vcm ictrl vdda 0 vga

* the two rings with their flip-flop loads, kicked
vring vddr 0 {vdd}
vdig vdig 0 {vdd}
xringp outp pp0 pp1 pp2 vddr 0 ring3
xringn outn pn0 pn1 pn2 vddr 0 ring3
xffp0 0 pp0 0 0 vdig vdig qp0 sky130_fd_sc_hd__dfxtp_1
xffp1 0 pp1 0 0 vdig vdig qp1 sky130_fd_sc_hd__dfxtp_1
xffp2 0 pp2 0 0 vdig vdig qp2 sky130_fd_sc_hd__dfxtp_1
xffn0 0 pn0 0 0 vdig vdig qn0 sky130_fd_sc_hd__dfxtp_1
xffn1 0 pn1 0 0 vdig vdig qn1 sky130_fd_sc_hd__dfxtp_1
xffn2 0 pn2 0 0 vdig vdig qn2 sky130_fd_sc_hd__dfxtp_1
ikickp 0 pp0 pulse(0 200u 0 1p 1p 20p 1)
ikickn 0 pn0 pulse(0 200u 0 1p 1p 20p 1)

.control
set wr_singlescale
set wr_vecnames
tran 10p 550n 50n
wrdata band_0 v(outp) v(outn) v(inp) v(inn)
.endc
.end
