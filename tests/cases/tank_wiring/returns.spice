* pgate and tail hand their charge back to the tank nodes through the pair and the load mirror
.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
X0 tank_n tank_p tail avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X1 tail tank_n tank_p avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X2 tank_p pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 m=2
X3 tank_n pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 m=2
X4 pgate pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
X5 tail ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X6 tank_p cm_sense sky130_fd_pr__cap_mim_m3_1 l=6.04 w=6.04
Cw0 tank_p tank_n 40f
Cw1 tank_p avss 50f
Cw2 tank_n avss 50f
Cw3 a1_bias avss 140f
Cw4 tank_p pgate 1f
Cw5 tank_n tail 3f
.ends oscillator_core
