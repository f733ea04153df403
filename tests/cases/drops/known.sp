drops known answer, 6 mA through a supply and a return of known resistance
.subckt cell vdd vss
r1 vdd vdd__near 5
r2 vdd__near vdd__far 10
rside vdd__near vdd__side 1k
iload vdd__far vss__far 6m
r3 vss__far vss__near 4
r4 vss__near vss 3
.ends
.subckt lna vdd vss
xcore vdd vss cell
.ends
vdd vdd 0 1.2
xdut vdd 0 lna
.control
op
set filetype=ascii
write op.raw
.endc
.end
