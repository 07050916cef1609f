Deck that runs and prints no figure

r1 a 0 1k
i1 0 a dc 1m

.control
op
.endc

.end
