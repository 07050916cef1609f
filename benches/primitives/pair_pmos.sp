pair_pmos load matching at 22.5 uA each

* SERVOED GATE
* Both gates share one voltage, as pgate drives M3 and M4 in the core. It is
* servoed so that the two drains together carry 45 uA with each drain at the
* tank common mode of 1.5 V.
Vdd avdd 0 {vdd}
Vd1 d1 0 dc 1.5
Vd2 d2 0 dc 1.5
Bservo gate 0 V = v(avdd) - 1.2 - 1e7 * (i(vd1) + i(vd2) - 45u)
Xdut d1 d2 gate gate avdd avdd pair_pmos
.nodeset v(gate)=1.9

.control
op
let current_ua = 1e6 * (i(vd1) + i(vd2)) / 2
let mismatch_pct = 100 * (i(vd1) - i(vd2)) / ((i(vd1) + i(vd2)) / 2)
print current_ua
print mismatch_pct
.endc

.end
