maglessbalun model comparison, the whole circuit
.include setup.inc
.include top.spice
.include harness.inc
xdut vdd 0 rfin outp outn maglessbalun
vsrc src 0 dc 0 ac 1
.include live_bias.inc
.include live_op.inc

.control
op
let idd_whole = -i(vdd)
print idd_whole
ac lin 1 4e9 4e9
let circuit_gain_db = db((v(outp) - v(outn))/v(rfin))
print circuit_gain_db
.endc
.end
