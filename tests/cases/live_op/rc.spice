* a settled divider (d) and a node (c) that the 40 us ramp leaves far from its operating point
v1 a 0 dc 1 pwl(0 0 1u 1)
r1 a c 1meg
c1 c 0 100u
r2 a d 1k
r3 d 0 1k
