{% from "window.j2" import window -%}
oscillator_core start-up from a supply ramp with the passive link
* Rendered by python -m pistil.benches from benches/oscillator_core/startup.sp.j2.
.param c1={{ c1 }} c2={{ c2 }} cground_p=0 cground_n=0

{{ link }}
Xlink tank_p tank_n link
Cground_p tank_p 0 {cground_p}
Cground_n tank_n 0 {cground_n}

* CELL
* The references come up with the supply over the same ramp.
Vdd avdd 0 pwl(0 0 {{ ramp }} {vdd})
Ibias avdd ibias pwl(0 0 {{ ramp }} {{ ibias }})
Vref vcm_ref 0 pwl(0 0 {{ ramp }} {{ vcm_ref }})
Xdut tank_p tank_n ibias vcm_ref avdd 0 oscillator_core

* KICK
* The oscillation bench's pulse, once the supply is up, gives the start a
* defined origin. Without it the cell still starts, but from the solver's own
* asymmetry, at a time that nothing in the circuit sets.
Ikick 0 tank_p pulse(0 {{ kick_current }} {{ kick_delay }} 1n 1n {{ kick_width }} 1)

.control
set numdgt=12
tran 1n {{ stop }} 0 {{ max_step }}

* WINDOW
let vdiff = v(tank_p) - v(tank_n)
{{ window(cycles, midway) }}

* FINAL AMPLITUDE
meas tran vdiff_max max vdiff from=$&tstart to=$&tstop
meas tran vdiff_min min vdiff from=$&tstart to=$&tstop
let amplitude = (vdiff_max - vdiff_min) / 2

* SETTLING
* A common mode still far from vcm_ref means the CMFB has not taken hold, and
* the amplitude in the window is then no final value.
let vcm = (v(tank_p) + v(tank_n)) / 2
meas tran vcm_mean avg vcm from=$&tstart to=$&tstop
let final_cm_deviation_mv = 1000 * (vcm_mean - {{ vcm_ref }})
print final_cm_deviation_mv

* RISE TO 90 PERCENT
* A failed measure leaves t90 at -1, so a threshold never reached withholds
* the figure.
let excess = abs(vdiff) - 0.9 * amplitude
let t90 = -1
meas tran t90 when excess=0 rise=1
let t90_us = 1e6 * t90

let period = (tmid10 - tmid) / 10
if tend > {{ stop_seconds }} - 3 * period
  if final_cm_deviation_mv < {{ settled_min_mv }} or final_cm_deviation_mv > {{ settled_max_mv }}
    echo common mode has not settled by the end of the run
  else
    if t90 > 0
      print t90_us
    else
      echo differential voltage never reached 90 percent of the final amplitude
    end
  end
else
  echo oscillation stopped before the end of the run
end
.endc

.end
