* input common mode and control range of vga, written by python -m sesringsizer netlist from designs/vga.toml
.param vicm=0.9 ictrl_lo=4.0u ictrl_hi=14.0u
