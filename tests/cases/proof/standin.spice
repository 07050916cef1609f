* Behavioural stand-in for oscillator_core: 200 fF and a negative
* conductance of 100 uS limited to 20 uA across the tank. The Table I link
* loses 15 to 18 uS at its lowest resonance and 70 uS or more at its upper
* one, so the lowest mode grows several times faster, takes the limited
* current and holds the upper mode under its loss. The differential swing
* settles near 1.4 to 1.6 V peak well before the window of a 20 us run.

.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
* TANK
ctank tank_p tank_n 200f
btank tank_p tank_n i = -100u * 0.2 * tanh(v(tank_p, tank_n) / 0.2)

* DC PATHS
rcm_p tank_p vcm_ref 1meg
rcm_n tank_n vcm_ref 1meg
rbias ibias avss 100k
.ends oscillator_core
