oscillator_core frequency against supply with the passive link
* Rendered by python -m pistil.benches from benches/oscillator_core/pushing.sp.j2.
* The supply steps through its own values, so the corner sets process and
* temperature alone. Each run writes its tank voltages to a raw file in the
* run folder, and python -m pistil.frequency reads the crossings from them in
* full precision, because meas keeps only 7 digits of each time.
.param c1={{ c1 }} c2={{ c2 }} cground_p=0 cground_n=0
.param supply={{ nominal }}

{{ link }}
Xlink tank_p tank_n link
Cground_p tank_p 0 {cground_p}
Cground_n tank_n 0 {cground_n}

* CELL
Vdd avdd 0 {supply}
Ibias avdd ibias dc {{ ibias }}
Vref vcm_ref 0 dc {{ vcm_ref }}
Xdut tank_p tank_n ibias vcm_ref avdd 0 oscillator_core

* KICK
Ikick 0 tank_p pulse(0 {{ kick_current }} {{ kick_delay }} 1n 1n {{ kick_width }} 1)

.control
{% for run in runs -%}
* RUN AT {{ run.supply }} V
alterparam supply={{ run.supply }}
reset
tran 1n {{ stop }} 0 {{ max_step }}
write {{ raw_prefix }}{{ run.name }}.raw v(tank_p) v(tank_n) v(avdd)

{% endfor -%}
.endc

.end
