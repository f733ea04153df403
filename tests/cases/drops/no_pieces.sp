drops deck whose operating point holds the supply but no piece of a core net
vdd vdd 0 1.2
rload vdd 0 200
.control
op
set filetype=ascii
write op.raw
.endc
.end
