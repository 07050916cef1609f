oscillator_core admittance: negative conductance and node capacitance in the differential mode
* Rendered by python -m pistil.benches from benches/oscillator_core/admittance.sp.j2.

* BAND LINK STATES
* Each state is driven alone by 1 A, so its node voltage is Z_link.
{% for state in states -%}
{{ state.netlist }}
Xstate{{ loop.index }} zstate{{ loop.index }} 0 {{ state.name }}
Istate{{ loop.index }} 0 zstate{{ loop.index }} dc 0 ac 1
Rstate{{ loop.index }} zstate{{ loop.index }} 0 1e12
{% endfor %}
* CELL
* The CMFB sets the operating point through the DC path of Lpath. The drive is
* differential through Cdrive, and Vsense reads each pin's current.
Vdd avdd 0 {vdd}
Ibias avdd ibias dc {{ ibias }}
Vref vcm_ref 0 dc {{ vcm_ref }}
Xdut pin_p pin_n ibias vcm_ref avdd 0 oscillator_core
Vsense_p tank_p pin_p dc 0
Vsense_n tank_n pin_n dc 0
Lpath tank_p tank_n 10
Cdrive_p drive_p tank_p 1
Cdrive_n drive_n tank_n 1
Vdrive_p drive_p 0 dc 0 ac 0.5
Vdrive_n drive_n 0 dc 0 ac 0.5 180

.control
set numdgt=12

* TANK LOSS
ac lin {{ points }} {{ sweep_start }} {{ sweep_stop }}
{% for state in states -%}
meas ac zpeak{{ loop.index }} max vm(zstate{{ loop.index }})
{% endfor -%}
let zpeaks = vector({{ states | length }})
{% for state in states -%}
let zpeaks[{{ loop.index0 }}] = zpeak{{ loop.index }}
{% endfor -%}
let gtank = 1 / vecmin(zpeaks)

* CELL ADMITTANCE AT {{ frequencies | join(", ") }} HZ
ac lin {{ frequencies | length }} {{ frequencies[0] }} {{ frequencies[-1] }}
let ydiff = (i(vsense_p) - i(vsense_n)) / 2 / (v(tank_p) - v(tank_n))
let gneg = -real(ydiff)
let gneg_us = 1e6 * vecmin(gneg)
let gtank_us = 1e6 * {{ first_plot }}.gtank
let gneg_ratio = gneg_us / gtank_us
let omega = 2 * pi * frequency
let cnode_p = imag(i(vsense_p) / v(tank_p)) / omega
let cnode_n = imag(i(vsense_n) / v(tank_n)) / omega
let cnode_p_ff = 1e15 * real(cnode_p[{{ middle }}])
let cnode_n_ff = 1e15 * real(cnode_n[{{ middle }}])
print gneg_ratio
print gneg_us
print gtank_us
print cnode_p_ff
print cnode_n_ff
.endc

.end
