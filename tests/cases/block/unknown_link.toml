kit = "sky130A"
name = "oscillator_core"

[conditions]
link = "no_such_link"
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
