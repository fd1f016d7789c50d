# the hand sizing of the VGA (doc/vga.md), the fixed design of the amplifier model's hand checks
name = "vga"
topology = "vga"
status = "hand"

[input]
# input common mode, the design's choice
vicm = 0.9

[control]
ictrl_lo_ua = 1.5
ictrl_hi_ua = 16.0

[pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 16.0
l_um = 0.5
fingers = 4

[steer]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 40.0
l_um = 0.5
fingers = 8

[replica]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 11.44
fingers = 2
l_um = 0.5

[clamp]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 8.0
l_um = 1.0

[load]
device = "sky130_fd_pr__pfet_01v8_lvt"
w_um = 75.0
l_um = 0.75
count = 2
fingers = 8

[bias]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 2.0
l_um = 1.0

[tail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 2.0
l_um = 1.0
count = 14

[sink]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 2.0
l_um = 1.0
count = 2

[cmtail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 2.0
l_um = 1.0
count = 2

[cmpair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 0.42
l_um = 8.0

[cmload]
device = "sky130_fd_pr__pfet_01v8_lvt"
w_um = 2.0
l_um = 1.0

[auxtail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 2.0
l_um = 1.0

[aux]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 4.0
l_um = 4.0

[inttail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 0.42
l_um = 8.0
count = 4

[intpair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 1.0
l_um = 4.0

[intload]
device = "sky130_fd_pr__pfet_01v8_lvt"
w_um = 4.0
l_um = 8.0

[intcap]
device = "sky130_fd_pr__nfet_01v8"
w_um = 40.0
l_um = 8.0
count = 2

[rsense]
device = "sky130_fd_pr__res_xhigh_po_0p35"
w_um = 0.35
l_um = 19.0

[rbias]
device = "sky130_fd_pr__res_xhigh_po_0p35"
w_um = 0.35
l_um = 11.4

[ccomp]
device = "sky130_fd_pr__cap_mim_m3_1"
w_um = 3.0
l_um = 5.0
