kit = "sky130A"

[mirror_nmos]
kind = "mirror"
device = "nfet_g5v0d10v5"
w = 4.0
l = 2.0
ref_fingers = 2
out_fingers = 17
rows = 2
dummies = 1
ring = "p"
