* a deck without control
r1 a 0 1k
.end
