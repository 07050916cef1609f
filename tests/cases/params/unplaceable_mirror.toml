kit = "sky130A"

[pair_nmos]
kind = "pair"
device = "nfet_g5v0d10v5"
w = 5.0
l = 1.0
fingers = 4
rows = 2
dummies = 1
ring = "p"

[mirror_nmos]
kind = "mirror"
device = "nfet_g5v0d10v5"
w = 4.0
l = 2.0
ref_fingers = 1
out_fingers = 17
rows = 2
dummies = 1
ring = "p"
