* csring3: three current-starved inverters in a loop, the PMOS starving devices mirrored from a VIN-driven bias branch of its own sizes
* written by python -m sesringsizer netlist from designs/csring3.toml and templates/csring3.spice.j2

.subckt csring3 VIN PH0 PH1 PH2 VDDR VSS
XNB VBP VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPB VBP VBP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=2.95 l=0.48 ad=0.84075 as=0.84075 pd=6.47 ps=6.47
XNS0 NS0 VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.19 l=0.3 ad=0.62415 as=0.62415 pd=4.95 ps=4.95
XN0 PH0 PH2 NS0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.15 ad=0.29925 as=0.29925 pd=2.67 ps=2.67
XP0 PH0 PH2 PS0 VDDR sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.456 as=0.456 pd=3.77 ps=3.77
XPS0 PS0 VBP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=5.97 l=0.48 ad=1.70145 as=1.70145 pd=12.51 ps=12.51
XNS1 NS1 VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.19 l=0.3 ad=0.62415 as=0.62415 pd=4.95 ps=4.95
XN1 PH1 PH0 NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.15 ad=0.29925 as=0.29925 pd=2.67 ps=2.67
XP1 PH1 PH0 PS1 VDDR sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.456 as=0.456 pd=3.77 ps=3.77
XPS1 PS1 VBP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=5.97 l=0.48 ad=1.70145 as=1.70145 pd=12.51 ps=12.51
XNS2 NS2 VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.19 l=0.3 ad=0.62415 as=0.62415 pd=4.95 ps=4.95
XN2 PH2 PH1 NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.15 ad=0.29925 as=0.29925 pd=2.67 ps=2.67
XP2 PH2 PH1 PS2 VDDR sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.456 as=0.456 pd=3.77 ps=3.77
XPS2 PS2 VBP VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=5.97 l=0.48 ad=1.70145 as=1.70145 pd=12.51 ps=12.51
.ends csring3
