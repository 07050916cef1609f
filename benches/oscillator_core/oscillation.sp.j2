{% from "window.j2" import window -%}
oscillator_core oscillation with the passive link
* Rendered by python -m pistil.benches from benches/oscillator_core/oscillation.sp.j2.
.param c1={{ c1 }} c2={{ c2 }} cground_p=0 cground_n=0

{{ link }}
Xlink tank_p tank_n link
Cground_p tank_p 0 {cground_p}
Cground_n tank_n 0 {cground_n}

* CELL
Vdd avdd 0 {vdd}
Ibias avdd ibias dc {{ ibias }}
Vref vcm_ref 0 dc {{ vcm_ref }}
Xdut tank_p tank_n ibias vcm_ref avdd 0 oscillator_core

* KICK
* A short current pulse into one tank node starts the oscillation from the
* operating point. An initial condition would start A1 railed.
Ikick 0 tank_p pulse(0 {{ kick_current }} {{ kick_delay }} 1n 1n {{ kick_width }} 1)

.control
set numdgt=12
tran {{ step }} {{ stop }} 0 {{ max_step }}

* WINDOW
* The last {{ cycles }} whole cycles before the final rising zero crossing of
* the differential voltage, found from the period measured midway.
let vdiff = v(tank_p) - v(tank_n)
let vcm = (v(tank_p) + v(tank_n)) / 2
{{ window(cycles, midway) }}

* FIGURES
let freq_mhz = {{ cycles }} / (tstop - tstart) / 1e6
meas tran vdiff_max max vdiff from=$&tstart to=$&tstop
meas tran vdiff_min min vdiff from=$&tstart to=$&tstop
let vdiff_peak_v = (vdiff_max - vdiff_min) / 2
meas tran vcm_mean avg vcm from=$&tstart to=$&tstop
let cm_error_mv = 1000 * (vcm_mean - {{ vcm_ref }})
meas tran idd_mean avg i(vdd) from=$&tstart to=$&tstop
let idd_ua = -1e6 * idd_mean
meas tran tank_p_max max v(tank_p) from=$&tstart to=$&tstop
meas tran tank_n_max max v(tank_n) from=$&tstart to=$&tstop
meas tran tail_min min v(xdut.tail) from=$&tstart to=$&tstop
let tail_min_v = tail_min
meas tran avdd_mean avg v(avdd) from=$&tstart to=$&tstop
let tank_max = tank_p_max
if tank_n_max > tank_p_max
  let tank_max = tank_n_max
end
let load_headroom_v = avdd_mean - tank_max

* An oscillation that stops before the end of the run leaves its last
* crossing early. Its figures are then withheld, so the rows fail.
let period = (tmid10 - tmid) / 10
if tend > {{ stop_seconds }} - 3 * period
  print freq_mhz
  print vdiff_peak_v
  print cm_error_mv
  print idd_ua
  print tail_min_v
  print load_headroom_v
else
  echo oscillation stopped before the end of the run
end
.endc

.end
