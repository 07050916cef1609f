kit = "sky130A"
name = "oscillator_core"

[conditions]
link = "table1_passive"
vcm_ref = 1.5
ibias = 5e-06
