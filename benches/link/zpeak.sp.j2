Peak of |Z_link| in two AC sweeps, {{ name }}

.include {{ netlist }}

* 1 A INTO THE PRIMARY
* v(p) is then Z_link itself.
iin 0 p dc 0 ac 1
xlink p 0 {{ subckt }}

.control
set numdgt=12

* COARSE SWEEP
* The peak is read from the vectors, because meas rounds its result to 7
* significant digits, about 1e-7 of the frequency.
ac lin {{ points }} {{ start }} {{ stop }}
let magnitude = vm(p)
let top = magnitude ge vecmax(magnitude)
let coarse_start = real(frequency[0])
let coarse_stop = real(frequency[{{ points }} - 1])
let coarse_index = mean(vector({{ points }}) * top) / mean(top)
let coarse_peak = mean(real(frequency) * top) / mean(top)
print coarse_start
print coarse_stop
print coarse_index
print coarse_peak

* FINE SWEEP
* $& writes only 6 significant digits, which can move each edge by up to
* 5e-6 of the frequency. The window is widened by twice that, and its true
* edges are printed from the frequency vector.
let coarse_step = (coarse_stop - coarse_start) / ({{ points }} - 1)
let fine_low = coarse_peak - {{ fine_steps }} * coarse_step - {{ rounding }} * coarse_peak
let fine_high = coarse_peak + {{ fine_steps }} * coarse_step + {{ rounding }} * coarse_peak
ac lin {{ points }} $&fine_low $&fine_high
let magnitude = vm(p)
let top = magnitude ge vecmax(magnitude)
let fine_start = real(frequency[0])
let fine_stop = real(frequency[{{ points }} - 1])
let fine_index = mean(vector({{ points }}) * top) / mean(top)
let fine_peak = mean(real(frequency) * top) / mean(top)
print fine_start
print fine_stop
print fine_index
print fine_peak
.endc

.end
