a deck that stops with an error status, as the live operating point check does
v1 a 0 dc 1
r1 a 0 1k
.control
op
let current = -i(v1)
print current
quit 1
.endc
.end
