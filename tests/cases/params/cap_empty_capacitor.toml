kit = "sky130A"

[cap_array]
kind = "cap_array"
device = "cap_mim_m3_1"
w = 6.0
l = 6.0
units = [2, 0]
rows = 1
dummies = 1
ring = "p"
