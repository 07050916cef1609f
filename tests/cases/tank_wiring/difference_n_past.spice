* tank_n 2.01 fF larger, just past the limit
.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
Cw0 tank_p tank_n 40f
Cw1 tank_p avss 50f
Cw2 tank_n avss 50f
Cw3 a1_bias avss 140f
Cw4 avdd tank_n 2.01f
.ends oscillator_core
