* input common mode and control range of vga, written by python -m sesringsizer netlist from designs/vga.toml
.param vicm=0.9 ictrl_lo=1.5u ictrl_hi=16.0u
