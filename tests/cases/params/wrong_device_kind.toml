kit = "sky130A"

[pair_nmos]
kind = "pair"
device = "cap_mim_m3_1"
w = 5.0
l = 5.0
fingers = 2
rows = 1
dummies = 1
ring = "p"
