res_string end-to-end resistance at 1.5 V common mode

* BIAS
* 50 mV across each string, centred on the core's common mode, with the body at 0 V
V1p r1p 0 dc 1.525
V1n r1n 0 dc 1.475
V2p r2p 0 dc 1.525
V2n r2n 0 dc 1.475
Xdut r1p r1n r2p r2n 0 res_string

.control
op
let r1_mohm = 0.05 / i(v1n) / 1e6
let r2_mohm = 0.05 / i(v2n) / 1e6
let ratio = r1_mohm / r2_mohm
print r1_mohm
print r2_mohm
print ratio
.endc

.end
