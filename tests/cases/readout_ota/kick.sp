readout_ota common-mode kick: equal charge into both outputs, with 0.5 pF on each

* CELL
* As the CMFB probe bench: the outputs hold the opposite inputs at DC through
* Lhold, and Cground keeps the inputs still, so only the common-mode loop moves.
Vdd avdd 0 {vdd}
Ibias avdd ibias dc {ibias}
Vocm vocm 0 dc {vocm}
Xdut in_p in_n out_p out_n vocm ibias avdd 0 readout_ota
Cload_p out_p 0 0.5p
Cload_n out_n 0 0.5p
Lhold_p out_n in_p 1G
Lhold_n out_p in_n 1G
Cground_p in_p 0 1
Cground_n in_n 0 1

* KICK
* 30 uA for 0.2 ns, well inside the loop's response time, so the outputs
* step by about 11 mV and the loop alone brings them back.
Ikick_p 0 out_p pulse(0 30u 10n 20p 20p 0.2n)
Ikick_n 0 out_n pulse(0 30u 10n 20p 20p 0.2n)

.control
tran 10p 250n 0 50p
let cm = (v(out_p) + v(out_n)) / 2
write kick.raw cm
.endc

.end
