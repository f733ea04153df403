* harness, around a dut on vdd, rfin, outp and outn
* supply: a ramp from 0 V, or held at vdd from the start
.param ramp=1u held=0
vdd vdd 0 dc {vdd} pwl(0 {held*vdd} {ramp} {vdd})

* 50-ohm port through the dc block; the port resistor is noiseless because
* ngspice 45 reads an instance temp about 27 K high for noise, so the noise
* figure is referred to 290 K in the bench itself
rsrc src port 50 noisy=0
cblock port rfin 100p

* mixer stages on their own supply
vmix vmix 0 {vdd}
xmixp outp vmix 0 mixer_load
xmixn outn vmix 0 mixer_load
