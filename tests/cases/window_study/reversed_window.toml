[[spec]]
name = "cmfb_gain_13mhz"
figure = "cmfb_loop.gain_13mhz_db"
min = -20
max = -150
unit = "dB"
