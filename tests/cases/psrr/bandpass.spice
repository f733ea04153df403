* supply paths of known poles standing in for the lna, for the psrr bench's own sweep
* each output is a tenth of vdd behind one pole (1 kohm into pole_p or pole_n),
* so OUTP - OUTN peaks at the geometric mean of the two poles
.subckt maglessbalun vdd vss rfin outp outn
rupper_p vdd outp 10k
rlower_p outp vss {10k/9}
cpole_p outp vss {1/(6.283185307179586e3*pole_p)}
rupper_n vdd outn 10k
rlower_n outn vss {10k/9}
cpole_n outn vss {1/(6.283185307179586e3*pole_n)}
rport rfin vss 50

* supply draw and a loop node for the bench's own checks
rsupply vdd vss 1k
rupper vdd loopa 1k
rlower loopa vss 1k
.ends

.subckt mixer_load g vdd vss
.ends
