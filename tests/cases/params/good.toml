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

[pair_pmos]
kind = "pair"
device = "pfet_g5v0d10v5"
w = 5.0
l = 2.0
fingers = 2
rows = 2
dummies = 1
ring = "n"

[mirror_nmos]
kind = "mirror"
device = "nfet_g5v0d10v5"
w = 4.0
l = 2.0
ref_fingers = 2
out_fingers = 18
rows = 2
dummies = 1
ring = "p"

[guard_ring]
kind = "guard_ring"
ring = "p"
inner_width = 6.0
inner_height = 6.0
