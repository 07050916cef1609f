* Behavioural stand-in for oscillator_core: 200 fF and a limited negative
* conductance of 50 uS across the tank. The Table I link loses 15 to 18 uS at
* its lowest resonance and 70 uS or more at its upper one, so only the lowest
* mode starts, and the differential swing settles near 1.3 to 1.6 V peak.

.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
* TANK
ctank tank_p tank_n 200f
btank tank_p tank_n i = -50u * 0.4 * tanh(v(tank_p, tank_n) / 0.4)

* DC PATHS
rcm_p tank_p vcm_ref 1meg
rcm_n tank_n vcm_ref 1meg
rbias ibias avss 100k
.ends oscillator_core
