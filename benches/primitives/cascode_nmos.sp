cascode_nmos output resistance at 25 uA

* SERVOED GATE
* The gate is servoed so that the output sinks 25 uA at 1.65 V with g_cas at 1.8 V, then held
* for the AC run by a low-pass of 1e6 s, so rout is the open cascode's.
Vd d 0 dc 1.65 ac 1
Vcas g_cas 0 dc 1.8
Bservo servo 0 V = 1 + 1e8 * (25u + i(vd))
Rhold servo g 1
Chold g 0 1e6
Xdut d g_cas g 0 0 cascode_nmos
.nodeset v(g)=1

.control
op
let current_ua = -1e6 * i(vd)
print current_ua
ac lin 1 1k 1k
let rout_mohm = -1e-6 / real(i(vd))
print rout_mohm
.endc

.end
