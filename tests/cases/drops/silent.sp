drops deck that simulates and writes no operating point
vdd vdd 0 1.2
rload vdd 0 100
.control
op
.endc
.end
