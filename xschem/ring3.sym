v {xschem version=3.4.7 file_version=1.2
* written by python -m sesringsizer xschem from designs/ring3.toml
* type=primitive because ring3 has no xschem schematic: as a subcircuit symbol, xschem looks for
* ring3.sch and writes an empty .subckt ring3 into the netlist beside the one of cells/ring3.spice
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 0 -80 0 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 70 0 50 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VIN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=PH0 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=PH1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=PH2 dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDR dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {VIN} -75 -6 0 0 0.2 0.2 {}
T {PH0} 75 -26 0 1 0.2 0.2 {}
T {PH1} 75 -6 0 1 0.2 0.2 {}
T {PH2} 75 14 0 1 0.2 0.2 {}
T {VDDR} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 34 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -66 0 0 0.2 0.2 {}
