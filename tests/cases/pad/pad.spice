* matched 50-ohm t pad standing in for the lna, for the noise bench's own figure
.subckt maglessbalun vdd vss rfin outp outn
rarm1 rfin mid {arm}
rshunt mid vss {shunt}
rarm2 mid outp {arm}
rterm outp vss 50 noisy=0
rtie outn vss 1 noisy=0

* supply draw and a loop node for the bench's own checks
rsupply vdd vss 1k noisy=0
rupper vdd loopa 1k noisy=0
rlower loopa vss 1k noisy=0
.ends

.subckt mixer_load g vdd vss
cgate g vss 1f
.ends
