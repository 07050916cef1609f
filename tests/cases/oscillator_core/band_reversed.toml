[[spec]]
name = "frequency_band"
figure = "oscillation.freq_mhz"
min = 12
max = 14
unit = "MHz"
at = {c1 = ["21.5p", "17.3p"], c2 = ["15p", "5p"]}

[[spec]]
name = "common_mode"
figure = "oscillation.cm_error_mv"
min = -75
max = 75
unit = "mV"
