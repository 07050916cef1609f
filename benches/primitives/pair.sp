pair_nmos offset and transconductance at 22.5 uA

* DIODE-CONNECTED SIDES
Ia 0 a1 dc 22.5u
Ib 0 a2 dc 22.5u
Xoffset a1 a2 a1 a2 0 0 pair_nmos

* SERVOED SIDES
* Each gate is driven so that its side sinks exactly 22.5 uA with the drain held at 1.5 V.
* The AC current into d1 then gives gm as i / v(g1), within gds / 1e4.
Vrail rail 0 dc 1.5
Id1 0 d1 dc 22.5u ac 1
Id2 0 d2 dc 22.5u
Eservo1 g1 0 d1 rail 1e4
Eservo2 g2 0 d2 rail 1e4
Xgm d1 d2 g1 g2 0 0 pair_nmos
.nodeset v(d1)=1.5 v(d2)=1.5 v(g1)=1 v(g2)=1

.control
op
let offset_mv = 1000 * (v(a1) - v(a2))
print offset_mv

ac lin 1 1k 1k
let gm_us = 1e6 * real(1 / v(g1))
print gm_us
.endc

.end
