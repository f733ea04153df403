maglessbalun model fit, the core's bias port voltages at the nominal bias currents
.include setup.inc
.include values.inc
.include core.inc

.control
op
let v_icg = v(icg)
let v_ild = v(ild)
let v_iota = v(iota)
let v_iserv = v(iserv)
print v_icg v_ild v_iota v_iserv
.endc
.end
