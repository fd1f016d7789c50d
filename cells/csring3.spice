* csring3: three current-starved inverters in a loop, the PMOS starving devices mirrored from a VIN-driven bias branch of its own sizes
* written by python -m sesringsizer netlist from designs/csring3.toml and templates/csring3.spice.j2

.subckt csring3 VIN PH0 PH1 PH2 VDDR VSS
XNB VBP VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.35 ad=0.342 as=0.342 pd=2.97 ps=2.97
XPB VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=7.91 l=0.35 ad=2.25435 as=2.25435 pd=16.39 ps=16.39
XNS0 NS0 VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.35 ad=0.342 as=0.342 pd=2.97 ps=2.97
XN0 PH0 PH2 NS0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.22 l=0.15 ad=0.3477 as=0.3477 pd=3.01 ps=3.01
XP0 PH0 PH2 PS0 VDDR sky130_fd_pr__pfet_01v8_lvt w=1.17 l=0.35 ad=0.33345 as=0.33345 pd=2.91 ps=2.91
XPS0 PS0 VBP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=7.91 l=0.35 ad=2.25435 as=2.25435 pd=16.39 ps=16.39
XNS1 NS1 VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.35 ad=0.342 as=0.342 pd=2.97 ps=2.97
XN1 PH1 PH0 NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.22 l=0.15 ad=0.3477 as=0.3477 pd=3.01 ps=3.01
XP1 PH1 PH0 PS1 VDDR sky130_fd_pr__pfet_01v8_lvt w=1.17 l=0.35 ad=0.33345 as=0.33345 pd=2.91 ps=2.91
XPS1 PS1 VBP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=7.91 l=0.35 ad=2.25435 as=2.25435 pd=16.39 ps=16.39
XNS2 NS2 VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.35 ad=0.342 as=0.342 pd=2.97 ps=2.97
XN2 PH2 PH1 NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.22 l=0.15 ad=0.3477 as=0.3477 pd=3.01 ps=3.01
XP2 PH2 PH1 PS2 VDDR sky130_fd_pr__pfet_01v8_lvt w=1.17 l=0.35 ad=0.33345 as=0.33345 pd=2.91 ps=2.91
XPS2 PS2 VBP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=7.91 l=0.35 ad=2.25435 as=2.25435 pd=16.39 ps=16.39
.ends csring3
