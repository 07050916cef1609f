kind = "analog"
kit = "sky130"

# CORNERS
[[corner]]
name = "cold"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "hot"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"

# ROWS
[[spec]]
name = "supply_pushing"
figure = "pushing.pushing_pct"
min = -0.05
max = 0.05
unit = "%"
stretch = false
about = "frequency at 3.6 V less frequency at 3.0 V, over the frequency at 3.3 V"
