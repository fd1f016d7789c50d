* ring3 in the form of a Magic extraction, written for the sizing tests and not extracted: one cell and four capacitors
.subckt ring3 VIN PH0 PH1 PH2 VDDR VSS
X0 PH1__label3xt2 PH0__label2xt0 VDDR__label5xt1 VDDR__label5xt0 sky130_fd_pr__pfet_01v8_lvt ad=1.71 pd=12.57 as=1.71 ps=12.57 w=6 l=0.5
X1 PH1__label3xt1 VIN__label0xt1 VSS__label1xt3 VSS__label1xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.3591 pd=3.09 as=0.3591 ps=3.09 w=1.26 l=0.5
Cw0 PH0__label2xn0 PH1__label3xn0 1e-16
Cw1 PH0__label2xn0 VSS 2e-16
Cw2 PH2__label4xn0 VDDR__x 4e-16
Cw3 PH0__a PH0__b 8e-16
.ends
