kit = "sky130A"
name = "oscillator_core"

[conditions]
link = "table1_passive"
vcm_ref = 1.5
ibias = 5e-06

[primitives]
pair = "pair_hvt"
tail = "mirror_nmos"

[load]
device = "pfet_g5v0d10v5"
w = 5.0
l = 2.0
fingers = 2

[diode]
device = "pfet_g5v0d10v5"
w = 5.0
l = 2.0
fingers = 1

[a1_pair]
device = "nfet_g5v0d10v5"
w = 4.0
l = 2.0
fingers = 2

[a1_tail]
device = "nfet_g5v0d10v5"
w = 4.0
l = 4.0
fingers = 9

[bias_filter]
device = "res_xhigh_po_0p35"
l = 200.0
segments = 2

[sense]
device = "res_xhigh_po_0p35"
l = 200.0
segments = 8

[bypass]
device = "cap_mim_m3_1"
w = 8.6
l = 8.6
units = 1

[filter]
device = "cap_mim_m3_1"
w = 25.0
l = 25.0
units = 16
