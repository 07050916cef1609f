kit = "sky130A"

[pair_nmos]
kind = "pair"
device = "nfet_g5v0d10v5"
w = 5.0
l = 1.0
fingers = 6
rows = 3
dummies = 1
ring = "p"
