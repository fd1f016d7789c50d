* span of ring3, written by python -m sesringsizer netlist from designs/ring3.toml
.param vin_lo=0.695 vin_hi=0.995
