[[spec]]
name = "supply_pushing"
figure = "pushing.pushing_pct"
min = -0.05
max = 0.05
unit = "%"
stretch = "yes"
