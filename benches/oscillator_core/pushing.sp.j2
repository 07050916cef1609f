{% from "window.j2" import window -%}
{% set low, nominal, high = runs -%}
oscillator_core frequency against supply with the passive link
* Rendered by python -m pistil.benches from benches/oscillator_core/pushing.sp.j2.
* The supply steps through its own values, so the corner sets process and
* temperature alone.
.param c1={{ c1 }} c2={{ c2 }} cground_p=0 cground_n=0
.param supply={{ nominal.supply }}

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
set numdgt=12
{% for run in runs -%}
set running_{{ run.name }} = 0
{% endfor %}
{% for run in runs -%}
* RUN AT {{ run.supply }} V
alterparam supply={{ run.supply }}
reset
tran 1n {{ stop }} 0 {{ max_step }}
set plot_{{ run.name }} = $curplot
let vdiff = v(tank_p) - v(tank_n)
{{ window(cycles, midway) }}
let freq_mhz = {{ cycles }} / (tstop - tstart) / 1e6
let period = (tmid10 - tmid) / 10
if tend > {{ stop_seconds }} - 3 * period
  set running_{{ run.name }} = 1
end

{% endfor -%}
* FIGURES
* Each run's frequency stays in its own plot, so it is read back by plot name.
{% for run in runs -%}
let freq_{{ run.name }}_mhz = {$plot_{{ run.name }}}.freq_mhz
{% endfor -%}
let pushing_pct = 100 * (freq_{{ high.name }}_mhz - freq_{{ low.name }}_mhz) / freq_{{ nominal.name }}_mhz

* A run that stops early withholds every figure, so the rows fail.
let running = {% for run in runs %}$running_{{ run.name }}{{ " * " if not loop.last }}{% endfor %}
if running > 0
  print pushing_pct
{%- for run in runs %}
  print freq_{{ run.name }}_mhz
{%- endfor %}
else
  echo oscillation stopped before the end of a run
end
.endc

.end
