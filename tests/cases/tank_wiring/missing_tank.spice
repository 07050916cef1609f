* no piece of tank_n anywhere
.subckt oscillator_core tank_p ibias vcm_ref avdd avss
Cw0 tank_p avss 50f
Cw1 a1_bias avss 140f
.ends oscillator_core
