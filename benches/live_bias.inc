* live bias point as the starting guess of the operating point, so that the
* solver does not settle in the dead state of the beta multiplier
.nodeset v(xdut.xbias.pb)={vdd-0.34} v(xdut.xbias.pc)={vdd-0.42} v(xdut.xbias.nb)=0.3
.nodeset v(xdut.xbias.nc)=0.45 v(xdut.xbias.st)=0.01
* and the core's two loops near their live levels: the replica loop's output
* (loopa, 0.61 V at ss_cold) and the load servo's gate line (srva, 34 to 444 mV
* over the five corners in the loop bench). without them, at ss_cold, the
* solver settled with both outputs within 20 mV of vss, where the supply ramp
* puts them at 1.0 V
.nodeset v(xdut.loopa)=0.6 v(xdut.srva)=0.15
