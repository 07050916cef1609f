* Stand-in for a cell that cannot sustain the oscillation: its negative
* conductance of 7 uS is half the loss of the Table I link, so the kick rings
* down, to about 12 uV peak by 30 us.

.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
* TANK
ctank tank_p tank_n 200f
btank tank_p tank_n i = -7u * 0.4 * tanh(v(tank_p, tank_n) / 0.4)

* DC PATHS
rcm_p tank_p vcm_ref 1meg
rcm_n tank_n vcm_ref 1meg
rbias ibias avss 100k
.ends oscillator_core
