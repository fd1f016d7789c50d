* vga: differential pair with output current steering, sense-resistor common-mode loop and offset servo
* written by python -m sesringsizer netlist from designs/vga.toml and templates/vga.spice.j2

.subckt vga INP INN OUTP OUTN VCM ICTRL VDDA VSS
* bias branch and its mirrors
XRBIAS VDDA NB VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=11.4
XB NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XT_0 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XT_1 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XT_2 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XT_3 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XT_4 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XT_5 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XT_6 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XT_7 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XT_8 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XT_9 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XT_10 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XT_11 S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XK_0 X NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XK_1 X NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XC_0 CT NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XC_1 CT NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XAT_0 SA NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XAT_1 SA NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XIT0 TI NB TI1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8.0 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XIT1 TI1 NB TI2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8.0 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XIT2 TI2 NB TI3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8.0 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XIT3 TI3 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8.0 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* steering control: ICTRL sets the gate of the output-side steering devices
XRA ICTRL ICTRL X VSS sky130_fd_pr__nfet_01v8_lvt w=11.44 l=0.5 ad=1.6016 as=3.2604 pd=12.0 ps=24.02
XRB VDDA VCM X VSS sky130_fd_pr__nfet_01v8_lvt w=11.44 l=0.5 ad=1.6016 as=3.2604 pd=12.0 ps=24.02
XRC X X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.0 l=1.0 ad=2.28 as=2.28 pd=16.57 ps=16.57

* input pair
XP1 DN INP S VSS sky130_fd_pr__nfet_01v8_lvt w=20.16 l=0.5 ad=2.8224 as=4.284 pd=21.28 ps=31.94
XP2 DP INN S VSS sky130_fd_pr__nfet_01v8_lvt w=20.16 l=0.5 ad=2.8224 as=4.284 pd=21.28 ps=31.94

* steering to the outputs and to the supply
XS1 OUTN ICTRL DN VSS sky130_fd_pr__nfet_01v8_lvt w=34.29 l=0.5 ad=4.8006 as=6.043613 pd=36.53 ps=45.6825
XS2 VDDA VCM DN VSS sky130_fd_pr__nfet_01v8_lvt w=34.29 l=0.5 ad=4.8006 as=6.043613 pd=36.53 ps=45.6825
XS3 OUTP ICTRL DP VSS sky130_fd_pr__nfet_01v8_lvt w=34.29 l=0.5 ad=4.8006 as=6.043613 pd=36.53 ps=45.6825
XS4 VDDA VCM DP VSS sky130_fd_pr__nfet_01v8_lvt w=34.29 l=0.5 ad=4.8006 as=6.043613 pd=36.53 ps=45.6825

* current-source loads
XLP_0 OUTP PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=38.07 l=0.75 ad=5.3298 as=6.709838 pd=40.31 ps=50.4075
XLP_1 OUTP PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=38.07 l=0.75 ad=5.3298 as=6.709838 pd=40.31 ps=50.4075
XLN_0 OUTN PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=38.07 l=0.75 ad=5.3298 as=6.709838 pd=40.31 ps=50.4075
XLN_1 OUTN PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=38.07 l=0.75 ad=5.3298 as=6.709838 pd=40.31 ps=50.4075

* common-mode sense and loop, compensated from the load gates to both outputs
XR1 OUTP MID VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=19.0
XR2 OUTN MID VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=19.0
XM1 DM MID CT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8.0 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XM2 PG VCM CT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8.0 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XM3 DM DM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XM4 PG DM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.0 l=1.0 ad=0.57 as=0.57 pd=4.57 ps=4.57
XCP PG OUTP sky130_fd_pr__cap_mim_m3_1 w=3.0 l=5.0
XCN PG OUTN sky130_fd_pr__cap_mim_m3_1 w=3.0 l=5.0

* offset servo: integrator on the outputs and the current it feeds back
XI1 DI OUTP TI VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=4.0 ad=0.285 as=0.285 pd=2.57 ps=2.57
XI2 Y OUTN TI VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=4.0 ad=0.285 as=0.285 pd=2.57 ps=2.57
XI3 DI DI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4.0 l=8.0 ad=1.14 as=1.14 pd=8.57 ps=8.57
XI4 Y DI VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4.0 l=8.0 ad=1.14 as=1.14 pd=8.57 ps=8.57
XCY_0 VSS Y VSS VSS sky130_fd_pr__nfet_01v8 w=40.0 l=8.0 ad=11.4 as=11.4 pd=80.57 ps=80.57
XCY_1 VSS Y VSS VSS sky130_fd_pr__nfet_01v8 w=40.0 l=8.0 ad=11.4 as=11.4 pd=80.57 ps=80.57
XA1 OUTP Y SA VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 ad=1.14 as=1.14 pd=8.57 ps=8.57
XA2 OUTN VCM SA VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 ad=1.14 as=1.14 pd=8.57 ps=8.57
.ends vga
