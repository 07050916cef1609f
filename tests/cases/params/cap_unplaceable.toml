kit = "sky130A"

[cap_array]
kind = "cap_array"
device = "cap_mim_m3_1"
w = 6.0
l = 6.0
units = [1, 2, 1]
rows = 2
dummies = 1
ring = "p"
