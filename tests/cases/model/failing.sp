a deck whose analysis names a vector that is not there
v1 a 0 dc 1
r1 a 0 1k
.control
op
let current = i(v1)
print current
print v(nowhere)
.endc
.end
