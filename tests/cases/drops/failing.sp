drops failing deck, an instance of a subcircuit that is not defined
vdd vdd 0 1.2
xdut vdd 0 nosuchcell
.control
op
set filetype=ascii
write op.raw
.endc
.end
