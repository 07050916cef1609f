readout_buffer input load: capacitance at each tank input in the differential mode
* Rendered by python -m pistil.benches from benches/readout_ota/input_load.sp.j2.

* CELL
* Each tank input is driven at the tank's common mode, differentially, and
* Vsense reads its current.
Vdd avdd 0 {vdd}
Ibias avdd ibias dc {{ ibias }}
Vocm vocm 0 dc {{ vocm }}
Xdut pin_p pin_n out_p out_n vocm ibias avdd 0 readout_buffer
Cload_p out_p 0 {{ cload }}
Cload_n out_n 0 {{ cload }}
Vsense_p tank_p pin_p dc 0
Vsense_n tank_n pin_n dc 0
Vtank_p tank_p 0 dc {{ vocm }} ac 0.5
Vtank_n tank_n 0 dc {{ vocm }} ac 0.5 180

* A mismatched cell can find a false operating point with the outputs past
* the rails, so the solver starts from the output common mode.
.nodeset v(out_p)={{ vocm }} v(out_n)={{ vocm }}

.control
set numdgt=12
ac lin 1 {{ frequency }} {{ frequency }}
let omega = 2 * pi * frequency
let cin_p = imag(i(vsense_p) / v(tank_p)) / omega
let cin_n = imag(i(vsense_n) / v(tank_n)) / omega
let cin_p_ff = 1e15 * real(cin_p)
let cin_n_ff = 1e15 * real(cin_n)
let cin_ff = cin_p_ff
print cin_ff
let cin_ff = cin_n_ff
print cin_ff
print cin_p_ff
print cin_n_ff
.endc

.end
