* csring3: three current-starved inverters in a loop, the PMOS starving devices mirrored from a VIN-driven bias branch of its own sizes
* written by python -m sesringsizer netlist from designs/csring3.toml and templates/csring3.spice.j2

.subckt csring3 VIN PH0 PH1 PH2 VDDR VSS
XNB VBP VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.37 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPB VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=2.33 l=0.35 ad=0.66405 as=0.66405 pd=5.23 ps=5.23
XNS0 NS0 VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.29 l=0.37 ad=0.65265 as=0.65265 pd=5.15 ps=5.15
XN0 PH0 PH2 NS0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.07 l=0.15 ad=0.30495 as=0.30495 pd=2.71 ps=2.71
XP0 PH0 PH2 PS0 VDDR sky130_fd_pr__pfet_01v8_lvt w=1.23 l=0.35 ad=0.35055 as=0.35055 pd=3.03 ps=3.03
XPS0 PS0 VBP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=5.72 l=0.35 ad=1.6302 as=1.6302 pd=12.01 ps=12.01
XNS1 NS1 VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.29 l=0.37 ad=0.65265 as=0.65265 pd=5.15 ps=5.15
XN1 PH1 PH0 NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.07 l=0.15 ad=0.30495 as=0.30495 pd=2.71 ps=2.71
XP1 PH1 PH0 PS1 VDDR sky130_fd_pr__pfet_01v8_lvt w=1.23 l=0.35 ad=0.35055 as=0.35055 pd=3.03 ps=3.03
XPS1 PS1 VBP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=5.72 l=0.35 ad=1.6302 as=1.6302 pd=12.01 ps=12.01
XNS2 NS2 VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.29 l=0.37 ad=0.65265 as=0.65265 pd=5.15 ps=5.15
XN2 PH2 PH1 NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.07 l=0.15 ad=0.30495 as=0.30495 pd=2.71 ps=2.71
XP2 PH2 PH1 PS2 VDDR sky130_fd_pr__pfet_01v8_lvt w=1.23 l=0.35 ad=0.35055 as=0.35055 pd=3.03 ps=3.03
XPS2 PS2 VBP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=5.72 l=0.35 ad=1.6302 as=1.6302 pd=12.01 ps=12.01
.ends csring3
