kit = "sky130A"

[mirror_pmos]
kind = "mirror"
device = "pfet_g5v0d10v5"
w = 5.0
l = 2.0
ref_fingers = 1
out_fingers = 2
out2_fingers = -1
rows = 1
dummies = 1
ring = "n"
