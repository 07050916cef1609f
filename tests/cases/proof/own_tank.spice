* Stand-in for a cell with a tank of its own, stiff enough to set the
* frequency. With the Table I link at C2 = 10 pF it runs at 18.8 MHz, inside
* the band from 18.59 to 19.02 MHz where eq. 7 has no positive C1.

.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
* TANK
lown tank_p tank_n 10n
cown tank_p tank_n 7.14n
rown tank_p tank_n 200
btank tank_p tank_n i = -40m * 0.1 * tanh(v(tank_p, tank_n) / 0.1)

* DC PATHS
rcm_p tank_p vcm_ref 1meg
rcm_n tank_n vcm_ref 1meg
rbias ibias avss 100k
.ends oscillator_core
