cap_array capacitances seen from the bottom plate at 1 MHz

* DRIVE
* Each top plate is held at AC ground, so its source carries only the current of its own capacitor.
Vbottom bottom 0 dc 1.5 ac 1
Vtop1 top1 0 dc 1.5
Vtop2 top2 0 dc 1.5
Xdut top1 top2 bottom 0 cap_array

.control
ac lin 1 1meg 1meg
let c1_ff = 1e15 * imag(i(vtop1)) / (2 * pi * 1e6)
let c2_ff = 1e15 * imag(i(vtop2)) / (2 * pi * 1e6)
let ratio = c1_ff / c2_ff
print c1_ff
print c2_ff
print ratio
.endc

.end
