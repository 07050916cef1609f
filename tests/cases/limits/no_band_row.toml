kind = "analog"
kit = "sky130"

[[spec]]
name = "amplitude"
figure = "oscillation.vdiff_peak_v"
min = 1.0
max = 2.5
unit = "V"
at = {c1 = ["17.3p", "21.5p"], c2 = ["5p", "15p"]}
