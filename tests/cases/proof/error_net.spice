* The stand-in with its bias resistor split at a net named bias_error.
* ngspice lists every node in its initial transient solution, so the name
* reaches the output that the command searches for alarm words.

.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
* TANK
ctank tank_p tank_n 200f
btank tank_p tank_n i = -50u * 0.4 * tanh(v(tank_p, tank_n) / 0.4)

* DC PATHS
rcm_p tank_p vcm_ref 1meg
rcm_n tank_n vcm_ref 1meg
rbias_top ibias bias_error 50k
rbias_bottom bias_error avss 50k
.ends oscillator_core
