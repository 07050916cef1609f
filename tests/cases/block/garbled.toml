kit = "sky130A"
name = "oscillator_core"

[conditions]
link = "table1_passive"
vcm_ref = 1.5
ibias = 5e-6

[primitives
pair = "pair_nmos"
tail = "mirror_nmos"

[load]
device = "pfet_g5v0d10v5"
w = 5.0
l = 2.0
fingers = 2
