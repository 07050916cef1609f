[[spec]]
name = "startup_time"
figure = "pushing.pushing_pct"
min = -0.05
max = 0.05
unit = "%"
stretch = true
