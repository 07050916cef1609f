readout_ota operating point: supply current, headroom and branch currents as in the open-loop bench
* Rendered by python -m pistil.benches from benches/readout_ota/operating_point.sp.j2.
* Inner nets and devices are read by name, so it runs on the schematic only.

* CELL
* Each output holds the opposite input at DC through Lhold, which is open at
* every analysed frequency. The drive is differential through Cdrive.
Vdd avdd 0 {vdd}
Ibias avdd ibias dc {{ ibias }}
Vocm vocm 0 dc {{ vocm }}
Xdut in_p in_n out_p out_n vocm ibias avdd 0 readout_ota
Cload_p out_p 0 {{ cload }}
Cload_n out_n 0 {{ cload }}
Lhold_p out_n in_p 1G
Lhold_n out_p in_n 1G
Cdrive_p drive_p in_p 1
Cdrive_n drive_n in_n 1
Vdrive_p drive_p 0 dc 0 ac 0.5
Vdrive_n drive_n 0 dc 0 ac 0.5 180

* A mismatched cell can find a false operating point with the outputs past
* the rails, so the solver starts from the output common mode.
.nodeset v(out_p)={{ vocm }} v(out_n)={{ vocm }} v(in_p)={{ vocm }} v(in_n)={{ vocm }}

.control
op
let idd_ua = -1e6 * i(vdd)
let out_cm_v = (v(out_p) + v(out_n)) / 2
let fold_headroom_v = v(avdd) - v(xdut.fold_p)
let tail_v = v(xdut.tail)
{% for group, fingers in currents.items() -%}
let {{ group }}_ua = 1e6 * ({{ fingers | join(" + ") }})
{% endfor -%}
print idd_ua
print out_cm_v
print fold_headroom_v
print tail_v
{% for group in currents -%}
print {{ group }}_ua
{% endfor %}
.endc

.end
