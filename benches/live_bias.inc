* live bias point as the starting guess of the operating point, so that the
* solver does not settle in the dead state of the beta multiplier
.nodeset v(xdut.xbias.pb)={vdd-0.34} v(xdut.xbias.pc)={vdd-0.42} v(xdut.xbias.nb)=0.3
.nodeset v(xdut.xbias.nc)=0.45 v(xdut.xbias.st)=0.01
