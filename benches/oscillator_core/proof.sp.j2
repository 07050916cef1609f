oscillator_core proof, the cell with the passive link at a calibration C2 and at the planted C2
* Rendered and run by python -m pistil.proof from benches/oscillator_core/proof.sp.j2.
* Each run writes its tank voltages to a raw file, and the crossings are read
* from them in full precision.
.param c1={{ c1 }} c2={{ runs[0].c2 }}
.include "{{ header }}"
.include "{{ netlist }}"

{{ link }}
Xlink tank_p tank_n link

* CELL
Vdd avdd 0 {vdd}
Ibias avdd ibias dc {{ ibias }}
Vref vcm_ref 0 dc {{ vcm_ref }}
Xdut tank_p tank_n ibias vcm_ref avdd 0 {{ cell }}

* KICK
Ikick 0 tank_p pulse(0 {{ kick_current }} {{ kick_delay }} 1n 1n {{ kick_width }} 1)

.control
{% for run in runs -%}
* {{ run.name | upper }} RUN
alterparam c2={{ run.c2 }}
reset
tran {{ step }} {{ stop }} 0 {{ max_step }}
write {{ run.raw }} v(tank_p) v(tank_n) v(avdd)

{% endfor -%}
.endc

.end
