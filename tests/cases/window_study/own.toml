[[spec]]
name = "cmfb_gain_13mhz"
figure = "cmfb_loop.gain_13mhz_db"
min = -150
max = -20
unit = "dB"
at = {cground_p = ["0p"], cground_n = ["0p"]}
