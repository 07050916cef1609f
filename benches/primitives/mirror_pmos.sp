mirror_pmos ratios at the core's diode current

* BIAS
* Md carries 11.25 uA at balance, and each load drain sits at the tank
* common mode of 1.5 V.
Vdd avdd 0 {vdd}
Iref ref 0 dc 11.25u
Vout out 0 dc 1.5
Vout2 out2 0 dc 1.5

Xdut ref out out2 avdd avdd mirror_pmos

.control
op
let ratio = i(vout) / 11.25u
let ratio2 = i(vout2) / 11.25u
print ratio
print ratio2
.endc

.end
