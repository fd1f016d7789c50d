* csring3 in the form of a Magic extraction, written for the sizing tests and not extracted: one cell, the bias branch and three capacitors
.subckt csring3 VIN PH0 PH1 PH2 VDDR VSS
X0 vbp__a_96_2287t2 vbp__a_96_2287t1 VDDR__label5xt7 VDDR__label5xt6 sky130_fd_pr__pfet_01v8_lvt ad=1.14 pd=8.57 as=1.14 ps=8.57 w=4 l=0.5
X1 vbp__a_96_2287t0 VIN__label0xt0 VSS__label1xt7 VSS__label1xt6 sky130_fd_pr__nfet_01v8_lvt ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.5
X2 ns0__a_171_627t0 VIN__label0xt3 VSS__label1xt1 VSS__label1xt0 sky130_fd_pr__nfet_01v8_lvt ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.5
X3 PH0__label2xt1 PH2__label4xt0 ns0__a_171_627t1 VSS__label1xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X4 PH0__label2xt0 PH2__label4xt1 ps0__a_171_927t0 VDDR__label5xt1 sky130_fd_pr__pfet_01v8_lvt ad=0.4788 pd=3.93 as=0.4788 ps=3.93 w=1.68 l=0.35
X5 ps0__a_171_927t1 vbp__a_96_2287t3 VDDR__label5xt2 VDDR__label5xt3 sky130_fd_pr__pfet_01v8_lvt ad=1.14 pd=8.57 as=1.14 ps=8.57 w=4 l=0.5
Cw0 PH0__label2xn0 VSS 1e-15
Cw1 PH1__label3xn0 VDDR 2e-15
Cw2 PH2__label4xn0 PH0__label2xn0 3e-15
.ends
