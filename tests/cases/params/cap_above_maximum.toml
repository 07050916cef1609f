kit = "sky130A"

[cap_array]
kind = "cap_array"
device = "cap_mim_m3_1"
w = 30.01
l = 6.0
units = [2, 2]
rows = 2
dummies = 1
ring = "p"
