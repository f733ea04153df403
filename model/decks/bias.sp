maglessbalun model fit, bias_gm alone at the core's port voltages
.include setup.inc
.include values.inc
vdd vdd 0 {vdd}
xbias vdd 0 icg ild iota iserv vb2 rega rega bias_gm
vicg icg 0 {v_icg}
vild ild 0 {v_ild}
viota iota 0 {v_iota}
viserv iserv 0 {v_iserv}
ivb2 0 vb2 dc 0 ac 1
.nodeset v(xbias.pb)={vdd-0.34} v(xbias.pc)={vdd-0.42} v(xbias.nb)=0.3
.nodeset v(xbias.nc)=0.45 v(xbias.st)=0.01

.control
op
let idd_bias = -i(vdd)
let icg = i(vicg)
let ild = i(vild)
let iota = i(viota)
let iserv = i(viserv)
let vb2 = v(vb2)
print idd_bias icg ild iota iserv vb2

* source resistance of vb2, at a frequency below its filter
ac lin 1 10 10
let rvb2 = real(v(vb2))
print rvb2
.endc
.end
