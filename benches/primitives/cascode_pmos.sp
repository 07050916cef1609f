cascode_pmos output resistance at 25 uA

* SERVOED GATE
* As for cascode_nmos, mirrored to the supply: the output sources 25 uA at
* 1.65 V below avdd, with g_cas 2.1 V below avdd.
Vdd avdd 0 {vdd}
Vd d avdd dc -1.65 ac 1
Vcas g_cas avdd dc -2.1
Bservo servo 0 V = v(avdd) - 1 - 1e8 * (25u - i(vd))
Rhold servo g 1
Chold g avdd 1e6
Xdut d g_cas g avdd avdd cascode_pmos
.nodeset v(g)=2.3

.control
op
let current_ua = 1e6 * i(vd)
print current_ua
ac lin 1 1k 1k
let rout_mohm = -1e-6 / real(i(vd))
print rout_mohm
.endc

.end
