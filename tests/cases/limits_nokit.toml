# A corner whose process is not a section of the kit library.
kind = "analog"
kit = "sky130"

[[corner]]
name = "nokit"
process = "nokit"
vdd = 1.2
temp = 27
