kit = "sky130A"

[guard_ring]
kind = "guard_ring"
ring = "n"
inner_width = 6.0
inner_height = 6.0
