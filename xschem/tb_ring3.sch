v {xschem version=3.4.7 file_version=1.2
* written by python -m sesringsizer xschem from designs/ring3.toml and signoff/ring3.limits.toml
* ring3 at mid input, kicked, with one sky130_fd_sc_hd__dfxtp_1 on every phase, as in the tune bench
}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -560 -160 0 0 {name=vring value="1.2"}
C {lab_pin.sym} -560 -190 0 0 {name=p1 lab=vddr}
C {gnd.sym} -560 -130 0 0 {name=l2 lab=0}
C {vsource.sym} -440 -160 0 0 {name=vdig value="1.2"}
C {lab_pin.sym} -440 -190 0 0 {name=p3 lab=vdig}
C {gnd.sym} -440 -130 0 0 {name=l4 lab=0}
C {vsource.sym} -320 -160 0 0 {name=vctl value="0.845"}
C {lab_pin.sym} -320 -190 0 0 {name=p5 lab=vin}
C {gnd.sym} -320 -130 0 0 {name=l6 lab=0}
C {isource.sym} -200 -160 2 0 {name=ikick value="pulse(0 200u 0 1p 1p 20p 1)"}
C {lab_pin.sym} -200 -190 0 0 {name=p7 lab=ph0}
C {gnd.sym} -200 -130 0 0 {name=l8 lab=0}
C {ring3.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=p9 lab=vin}
C {lab_pin.sym} 100 -20 0 1 {name=p10 lab=ph0}
C {lab_pin.sym} 100 0 0 1 {name=p11 lab=ph1}
C {lab_pin.sym} 100 20 0 1 {name=p12 lab=ph2}
C {lab_pin.sym} 0 -70 0 0 {name=p13 lab=vddr}
C {gnd.sym} 0 70 0 0 {name=l14 lab=0}
C {sky130_stdcells/dfxtp_1.sym} 400 -120 0 0 {name=xff0 VGND=0 VNB=0 VPB=vdig VPWR=vdig prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 -130 0 0 {name=p15 lab=0}
C {lab_pin.sym} 310 -110 0 0 {name=p16 lab=ph0}
C {lab_pin.sym} 490 -130 0 1 {name=p17 lab=q0}
C {sky130_stdcells/dfxtp_1.sym} 400 0 0 0 {name=xff1 VGND=0 VNB=0 VPB=vdig VPWR=vdig prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 -10 0 0 {name=p18 lab=0}
C {lab_pin.sym} 310 10 0 0 {name=p19 lab=ph1}
C {lab_pin.sym} 490 -10 0 1 {name=p20 lab=q1}
C {sky130_stdcells/dfxtp_1.sym} 400 120 0 0 {name=xff2 VGND=0 VNB=0 VPB=vdig VPWR=vdig prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 110 0 0 {name=p21 lab=0}
C {lab_pin.sym} 310 130 0 0 {name=p22 lab=ph2}
C {lab_pin.sym} 490 110 0 1 {name=p23 lab=q2}
C {code_shown.sym} -600 120 0 0 {name=setup only_toplevel=true value="tcleval(
.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include [file normalize [xschem get current_dirname]/../cells/ring3.spice]
.temp 27
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 40n
wrdata tb_ring3_tran v(vin) v(ph0) i(vring)
.endc
)"}
