readout_buffer common mode: output common mode against vocm and gain under the tank's swing
* Rendered by python -m pistil.benches from benches/readout_ota/commonmode.sp.j2.
.param freq={{ cases[0].frequency }} swing={{ cases[0].swing }}

* CELL
* The tank inputs swing differentially around the tank's common mode, each
* by half of the peak differential swing.
Vdd avdd 0 {vdd}
Ibias avdd ibias dc {{ ibias }}
Vocm vocm 0 dc {{ vocm }}
Xdut tank_p tank_n out_p out_n vocm ibias avdd 0 readout_buffer
Cload_p out_p 0 {{ cload }}
Cload_n out_n 0 {{ cload }}
Vtank_p tank_p 0 dc {{ vocm }} sin({{ vocm }} {swing/2} {freq} 0 0 0)
Vtank_n tank_n 0 dc {{ vocm }} sin({{ vocm }} {swing/2} {freq} 0 0 180)

* A mismatched cell can find a false operating point with the outputs past
* the rails, so the solver starts from the output common mode.
.nodeset v(out_p)={{ vocm }} v(out_n)={{ vocm }}

.control
set numdgt=12
{% for case in cases %}
* {{ case.label }}: {{ case.swing }} V peak differential at {{ case.frequency }} Hz, the last {{ cycles }} cycles
alterparam freq={{ case.frequency }}
alterparam swing={{ case.swing }}
reset
tran {{ step }} {{ case.stop }} 0 {{ max_step }}
let cm = (v(out_p) + v(out_n)) / 2 - {{ vocm }}
let vout = v(out_p) - v(out_n)
meas tran cm_mean avg cm from={{ case.start }} to={{ case.stop }}
meas tran out_max max vout from={{ case.start }} to={{ case.stop }}
meas tran out_min min vout from={{ case.start }} to={{ case.stop }}
let cm_error_mv = 1e3 * cm_mean
let out_peak_v = (out_max - out_min) / 2
let gain = out_peak_v / {{ case.swing }}
echo case {{ case.label }}
print cm_error_mv
print out_peak_v
print gain
{% endfor %}
.endc

.end
