* maglessbalun
.subckt maglessbalun vdd vss rfin outp outn
xcore vdd vss rfin outp outn icg ild iota loop loop lna_core
xbias vdd vss icg ild iota bias_gm
.ends
