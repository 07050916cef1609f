* 1.99 fF from each tank node to a1_bias, just inside the limit
.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
Cw0 tank_p tank_n 40f
Cw1 tank_p avss 50f
Cw2 tank_n avss 50f
Cw3 a1_bias avss 140f
Cw4 tank_p a1_bias 1.99f
Cw5 a1_bias tank_n 1.99f
.ends oscillator_core
