name = "ring3"
topology = "two-device"

[nmos]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 0.41
l_um = 0.5

[pmos]
device = "sky130_fd_pr__pfet_01v8_lvt"
w_um = 6.0
l_um = 0.5

[span]
vin_lo = 0.75
vin_hi = 1.05
