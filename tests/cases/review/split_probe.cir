Loop-gain probe on one of two parallel output paths against the full output current

* LOOP
* T(s) = 4 / (s/w0 (1 + s/w0)) with f0 = 1 MHz, so the frequency in MHz is x.
.param twopi = 6.283185307179586
.param f0 = 1meg
.param cint = 1n
.param rpole = 1k
.param cpole = {1 / (twopi * f0 * rpole)}
.param gtotal = {4 * twopi * f0 * cint}

* PROBE ON ONE PATH
* Current injection is exact here because each path is an ideal current source.
gone1 0 one_drive one_u 0 {gtotal / 2}
vone_drive one_drive one_inject 0
ione 0 one_inject dc 0 ac 1
vone_load one_inject one_sum 0
gone2 0 one_sum one_u 0 {gtotal / 2}
cone_int one_sum 0 {cint}
eone_buffer one_buffer 0 one_sum 0 1
rone_pole one_buffer one_out {rpole}
cone_pole one_out 0 {cpole}
eone_invert one_u 0 one_out 0 -1

* PROBE ON THE FULL OUTPUT CURRENT
gfull1 0 full_drive full_u 0 {gtotal / 2}
gfull2 0 full_drive full_u 0 {gtotal / 2}
vfull_drive full_drive full_inject 0
ifull 0 full_inject dc 0 ac 1
vfull_load full_inject full_sum 0
cfull_int full_sum 0 {cint}
efull_buffer full_buffer 0 full_sum 0 1
rfull_pole full_buffer full_out {rpole}
cfull_pole full_out 0 {cpole}
efull_invert full_u 0 full_out 0 -1

.control
ac dec 2000 100k 10meg

* READINGS
let t_one = -i(vone_drive) / i(vone_load)
let t_full = -i(vfull_drive) / i(vfull_load)
let mag_one = mag(t_one)
let mag_full = mag(t_full)
let phase_one = 180 / pi * ph(t_one)
let phase_full = 180 / pi * ph(t_full)

* CROSSINGS
meas ac ugf_one when mag_one=1 fall=1
meas ac ugf_full when mag_full=1 fall=1
meas ac phase_at_ugf_one find phase_one at=ugf_one
meas ac phase_at_ugf_full find phase_full at=ugf_full

* FIGURES
let ugf_one_x = ugf_one / 1meg
let ugf_full_x = ugf_full / 1meg
let pm_one_deg = 180 + phase_at_ugf_one
let pm_full_deg = 180 + phase_at_ugf_full
echo "ugf_one_x = $&ugf_one_x"
echo "pm_one_deg = $&pm_one_deg"
echo "ugf_full_x = $&ugf_full_x"
echo "pm_full_deg = $&pm_full_deg"
echo "num_threads = $num_threads"
.endc

.end
