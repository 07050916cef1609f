kit = "sky130A"

[pair_nmos]
kind = "pair"
device = "nfet_g5v0d10v5"
w = 0.41
l = 1.0
fingers = 4
rows = 2
dummies = 1
ring = "p"
