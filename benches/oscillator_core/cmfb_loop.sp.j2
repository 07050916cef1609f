oscillator_core CMFB loop gain, double-injection probe between A1's joined drains and pgate
* Rendered and run by python -m pistil.cmfb_loop from benches/oscillator_core/cmfb_loop.sp.j2.
.param c1={{ c1 }} c2={{ c2 }} cground_p=0 cground_n=0
.param vinject=1 iinject=0
.include "{{ header }}"
.include "{{ netlist }}"

{{ link }}
Xlink tank_p tank_n link
Cground_p tank_p 0 {cground_p}
Cground_n tank_n 0 {cground_n}

* CELL
Vdd avdd 0 {vdd}
Ibias avdd ibias dc {{ ibias }}
Vref vcm_ref 0 dc {{ vcm_ref }}
Xdut {{ ports | join(" ") }} {{ cell }}

* PROBE
* A1's output current leaves {{ joined }} and reaches {{ drain }} through Vprobe.
Vprobe {{ joined }} {{ drain }} dc 0 ac {vinject}
Iprobe 0 {{ joined }} dc 0 ac {iinject}

.control
ac dec {{ points }} {{ start }} {{ stop }}
let vx_v = v({{ joined }})
let ix_v = i(vprobe)
alterparam vinject=0
alterparam iinject=1
reset
ac dec {{ points }} {{ start }} {{ stop }}
let vx_i = v({{ joined }})
let ix_i = i(vprobe)

* Tian's double injection, with the voltage-injection run in ac1
let loop = -1 / (1 - 1 / (2 * (ac1.ix_v * vx_i - ac1.vx_v * ix_i) + ac1.vx_v + ix_i))
write {{ data }} loop
.endc

.end
