kind = "analog"
kit = "sky130"

[[spec]]
name = "frequency_band"
figure = "oscillation.freq_mhz"
min = 12
max = 14
unit = "MHz"
at = {c1 = ["20p"], c2 = ["4p", "6.5p", "1e-11"]}
