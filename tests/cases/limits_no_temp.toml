# A corner without its temperature.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
