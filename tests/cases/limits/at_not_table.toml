kind = "analog"
kit = "sky130"

[[spec]]
name = "frequency_band"
figure = "oscillation.freq_mhz"
min = 12
max = 14
unit = "MHz"
at = 17.3e-12
