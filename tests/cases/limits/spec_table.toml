kind = "analog"
kit = "sky130"

[spec]
name = "frequency_band"
figure = "oscillation.freq_mhz"
min = 12
max = 14
unit = "MHz"
at = {c1 = ["17.3p", "21.5p"], c2 = ["5p", "15p"]}
