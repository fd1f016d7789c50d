name = "ring3"
[nmos
device = "sky130_fd_pr__nfet_01v8_lvt"
