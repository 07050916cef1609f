* 2.01 fF from tank_n to a1_bias, just past the limit, the other node evened up with avdd
.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
Cw0 tank_p tank_n 40f
Cw1 tank_p avss 50f
Cw2 tank_n avss 50f
Cw3 a1_bias avss 140f
Cw4 a1_bias tank_n 2.01f
Cw5 avdd tank_p 2.01f
.ends oscillator_core
