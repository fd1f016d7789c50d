* ring3: three two-device delay cells in a loop
* written by python -m sesringsizer netlist from designs/ring3.toml and templates/ring3.spice.j2

.subckt ring3 VIN PH0 PH1 PH2 VDDR VSS
XN0 PH0 VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=1.27 ad=0.3591 as=0.3591 pd=3.09 ps=3.09
XP0 PH0 PH2 VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.36 ad=0.57 as=0.57 pd=4.57 ps=4.57
XN1 PH1 VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=1.27 ad=0.3591 as=0.3591 pd=3.09 ps=3.09
XP1 PH1 PH0 VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.36 ad=0.57 as=0.57 pd=4.57 ps=4.57
XN2 PH2 VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=1.27 ad=0.3591 as=0.3591 pd=3.09 ps=3.09
XP2 PH2 PH1 VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.36 ad=0.57 as=0.57 pd=4.57 ps=4.57
.ends ring3
