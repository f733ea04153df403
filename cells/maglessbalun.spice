* maglessbalun
.include lna_core_wired.spice
.include bias_gm.spice

.subckt maglessbalun vdd vss rfin outp outn
xcore vdd vss rfin outp outn icg ild iota iserv vb2 loopa loopa srva srva lna_core
xbias vdd vss icg ild iota iserv vb2 rega rega bias_gm
.ends
