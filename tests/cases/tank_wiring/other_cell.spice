* the tank nodes, in a cell of another name
.subckt readout_ota tank_p tank_n avdd avss
Cw0 tank_p avss 50f
Cw1 tank_n avss 50f
Cw2 a1_bias avss 140f
.ends readout_ota
