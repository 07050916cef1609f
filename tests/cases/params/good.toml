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

[mirror_pmos]
kind = "mirror"
device = "pfet_g5v0d10v5"
w = 5.0
l = 2.0
ref_fingers = 1
out_fingers = 2
out2_fingers = 2
rows = 1
dummies = 1
ring = "n"

[cascode_nmos]
kind = "cascode"
device = "nfet_g5v0d10v5"
w = 4.0
l = 2.0
l_cascode = 1.0
fingers = 4
rows = 2
dummies = 1
ring = "p"

[cap_array]
kind = "cap_array"
device = "cap_mim_m3_1"
w = 6.0
l = 6.0
units = [1, 4, 4]
rows = 3
dummies = 1
ring = "p"

[res_string]
kind = "res_string"
device = "res_xhigh_po_0p35"
l = 20.0
segments = 4
strings = 2
dummies = 2
ring = "p"
