readout_ota CMFB loop gain, double-injection probe between A2's joined mirror drains and the CMFB diode
* Rendered and run by python -m pistil.cmfb_loop from benches/readout_ota/cmfb_loop.sp.j2.
.param vinject=1 iinject=0
.include "{{ header }}"
.include "{{ netlist }}"

* CELL
* As the open-loop bench: the outputs hold the opposite inputs at DC through
* Lhold, and Cground keeps the inputs at AC ground.
Vdd avdd 0 {vdd}
Ibias avdd ibias dc {{ ibias }}
Vocm vocm 0 dc {{ vocm }}
Xdut {{ ports | join(" ") }} {{ cell }}
Cload_p out_p 0 {{ cload }}
Cload_n out_n 0 {{ cload }}
Lhold_p out_n in_p 1G
Lhold_n out_p in_n 1G
Cground_p in_p 0 1
Cground_n in_n 0 1

* PROBE
* A2's mirrored current leaves {{ joined }} and reaches {{ drain }} through Vprobe.
Vprobe {{ joined }} {{ drain }} dc 0 ac {vinject}
Iprobe 0 {{ joined }} dc 0 ac {iinject}

* A mismatched cell can find a false operating point with the outputs past
* the rails, so the solver starts from the output common mode.
.nodeset v(out_p)={{ vocm }} v(out_n)={{ vocm }} v(in_p)={{ vocm }} v(in_n)={{ vocm }}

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
