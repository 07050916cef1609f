Deck that ngspice rejects in its control block

r1 a 0 1k
i1 0 a dc 1m

.control
op
let figure = v(nowhere)
print figure
.endc

.end
