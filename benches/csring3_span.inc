* span of csring3, written by python -m sesringsizer netlist from designs/csring3.toml
.param vin_lo=0.63 vin_hi=0.93
