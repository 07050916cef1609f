* The stand-in cut off inside its subcircuit, as a partly written file.

.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
* TANK
ctank tank_p tank_n 200f
btank tank_p tank_n i = -50u * 0.4 * tanh(v(tank_
