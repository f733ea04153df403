* lna_core alone, fed by ideal sources at the bias block's currents and vb2
vdd vdd 0 {vdd}
xcore vdd 0 rfin outp outn icg ild iota iserv vb2 loopa loopa srva srva lna_core
iicg vdd icg {icg}
iild vdd ild {ild}
iiota vdd iota {iota}
iiserv vdd iserv {iserv}
vvb2 vb2_source 0 {vb2}
rvb2 vb2_source vb2 {rvb2} noisy=0
