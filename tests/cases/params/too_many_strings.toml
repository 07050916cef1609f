kit = "sky130A"

[res_string]
kind = "res_string"
device = "res_xhigh_po_0p35"
l = 20.0
segments = 2
strings = 9
dummies = 1
ring = "p"
