oscillator_core operating point with the nominal link
* Rendered by python -m pistil.benches from benches/oscillator_core/operating_point.sp.j2.
* Device currents are read by instance name, so run it on the schematic.
.param c1={{ c1 }} c2={{ c2 }} cground_p=0 cground_n=0

{{ link }}
Xlink tank_p tank_n link
Cground_p tank_p 0 {cground_p}
Cground_n tank_n 0 {cground_n}

Vdd avdd 0 {vdd}
Ibias avdd ibias dc {{ ibias }}
Vref vcm_ref 0 dc {{ vcm_ref }}
Xdut tank_p tank_n ibias vcm_ref avdd 0 oscillator_core

.control
set numdgt=6
op
let tank_cm_v = (v(tank_p) + v(tank_n)) / 2
let cm_error_mv = 1000 * (tank_cm_v - {{ vcm_ref }})
let sense_error_mv = 1000 * (v(xdut.cm_sense) - v(vcm_ref))
let pgate_v = v(xdut.pgate)
let tail_v = v(xdut.tail)
let a1_tail_v = v(xdut.a1_tail)
let idd_ua = -1e6 * i(vdd)
{% for group, devices in currents.items() -%}
let {{ group }}_ua = 1e6 * abs({{ devices | join(" + ") }})
{% endfor -%}
let a1_output_share = a1_output_ua / a1_tail_ua
let diode_from_a1 = diode_ua / a1_output_ua
print tank_cm_v
print cm_error_mv
print sense_error_mv
print pgate_v
print tail_v
print a1_tail_v
print idd_ua
{% for group in currents -%}
print {{ group }}_ua
{% endfor -%}
print a1_output_share
print diode_from_a1
.endc

.end
