mirror_nmos ratio at 5 uA reference

* BIAS
Iref 0 feed dc 5u
Vref feed ref dc 0
Vout out 0 dc 0.5

Xdut ref out 0 0 mirror_nmos

.control
op
let ratio = -i(vout) / i(vref)
print ratio
.endc

.end
