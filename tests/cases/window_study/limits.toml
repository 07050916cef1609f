kind = "analog"
kit = "sky130"

[[spec]]
name = "amplitude"
figure = "oscillation.vdiff_peak_v"
min = 1.0
max = 2.5
unit = "V"

[[spec]]
name = "amplitude_mismatch"
figure = "oscillation.vdiff_peak_v"
min = 1.0
max = 2.5
unit = "V"
samples = 2

[[spec]]
name = "amplitude_band"
figure = "oscillation.vdiff_peak_v"
min = 1.0
max = 2.5
unit = "V"
at = {c1 = ["21.5p"], c2 = ["15p"]}

[[spec]]
name = "common_mode"
figure = "oscillation.cm_error_mv"
min = -75
max = 75
unit = "mV"

[[spec]]
name = "negative_conductance"
figure = "admittance.gneg_ratio"
min = 3
