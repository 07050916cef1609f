* RC form: tank_p in three pieces, tank_n in two, a1_bias in two
.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
Rw0 tank_p tank_p__1 12.5
Rw1 tank_p__1 tank_p__label5xt2 8.1
Rw2 tank_n tank_n__label6xt3 10.2
Rw3 a1_bias a1_bias__label3xt1 30.0
Cw0 tank_p__1 tank_n__label6xt3 20f
Cw1 tank_p tank_n 20f
Cw2 tank_p__label5xt2 avss 25f
Cw3 tank_p__1 avss 25f
Cw4 tank_n avss 50f
Cw5 tank_p__label5xt2 a1_bias__label3xt1 0.6f
Cw6 tank_p a1_bias 0.7f
Cw7 a1_bias__label3xt1 tank_n__label6xt3 0.4f
Cw8 tank_p__1 tank_p__label5xt2 3f
Cw9 a1_bias__label3xt1 avss__label10xt4 70f
Cw10 tank_p__1 pgate__label4xn2 1.25e-15
X0 tank_n__label6xt3 tank_p__1 tail__label1xt4 avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X1 tank_p__label5xt2 tank_n tail avss__label10xt4 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X2 tank_p__1 pgate__label4xn2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
X3 tank_n pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
X4 pgate__label4xn2 pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2
.ends oscillator_core
