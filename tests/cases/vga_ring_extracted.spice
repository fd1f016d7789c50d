* a ring's extracted input: three NMOS gates on VIN pieces, wiring to other nets and one capacitor inside VIN
.subckt ring3 VIN PH0 PH1 PH2 VDDR VSS
X3 PH0 VIN__label0xt2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3591 pd=3.09 as=0.3591 ps=3.09 w=1.26 l=1.33
X4 PH2 VIN__label0xt0 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3591 pd=3.09 as=0.3591 ps=3.09 w=1.26 l=1.33
X5 PH1 VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3591 pd=3.09 as=0.3591 ps=3.09 w=1.26 l=1.33
X6 PH1 PH0 VDDR VDDR sky130_fd_pr__pfet_01v8_lvt ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=0.35
Rw0 VIN VIN__label0xt0 195.849
Cw1 PH0 VIN__label0xt0 1.5e-15
Cw2 VSS VIN 2.5f
Cw3 VIN VIN__label0xt2 9e-15
Cw4 PH1 PH2 4e-15
.ends ring3
