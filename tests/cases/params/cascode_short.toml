kit = "sky130A"

[cascode_nmos]
kind = "cascode"
device = "nfet_g5v0d10v5"
w = 4.0
l = 2.0
l_cascode = 0.49
fingers = 2
rows = 1
dummies = 1
ring = "p"
