[[spec]]
name = "supply_pushing"
figure = "startup.t90_us"
min = -0.05
max = 0.05
unit = "%"
stretch = true
