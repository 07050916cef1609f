kit = "sky130A"
name = "oscillator_core"

[conditions]
link = "table1_passive"
vcm_ref = 1.5
ibias = 5e-06

[primitives]
pair = "pair_nmos"
tail = "mirror_nmos"
loads = "mirror_pmos"
a1_pair = "a1_pair"
a1_tail = "a1_tail"
bias_resistor = "bias_resistor"
bias_cap = "bias_cap"
sense = "res_string"
bypass = "cap_array"
filter = "filter_cap"

[load]
device = "pfet_g5v0d10v5"
w = 5.0
l = 2.0
fingers = 2
