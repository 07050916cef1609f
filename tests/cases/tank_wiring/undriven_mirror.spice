* the loads on pgate with no diode to set its swing
.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
X0 tank_p pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
X1 tank_n pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
Cw0 tank_p tank_n 40f
Cw1 tank_p avss 50f
Cw2 tank_n avss 50f
Cw3 a1_bias avss 140f
Cw4 tank_p pgate 1f
.ends oscillator_core
