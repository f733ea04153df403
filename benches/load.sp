triode_load block bench
.include cells/triode_load.spice
.include cells/bias_gm.spice

* supply held at vdd, or ramped from 0 V
.param ramp=1u held=1
vdd vdd 0 dc {vdd} pwl(0 {held*vdd} {ramp} {vdd})
xdut vdd 0 outp outn repcg repcs ild iserv srv srv triode_load
xbias vdd 0 icg ild iota iserv vb2 rega rega bias_gm
.nodeset v(xbias.pb)={vdd-0.35} v(xbias.nb)=0.32 v(xbias.nc)=0.68 v(xbias.st)=0.01

* stand-in stages: icg is I1/10, sinks copy it at I1, 2.5 I1 and half of each
vicg icg ref 0
xref ref ref 0 0 sg13_lv_nmos w=4u l=1u
riota iota 0 1k
fsinkp outp 0 vicg 10
fsinkn outn 0 vicg 25
fsinkrp repcg 0 vicg 5
fsinkrn repcs 0 vicg 12.5
istepp outp 0 0
istepn outn 0 0

* mirrors in place of the sinks for the ramp run, since an ideal sink drives
* its node below vss while the loads are still off
fmirror 0 mref vicg 0
xmref mref mref 0 0 sg13_lv_nmos w=4u l=1u
xmp outp mref 0 0 sg13_lv_nmos w=40u l=1u ng=10
xmn outn mref 0 0 sg13_lv_nmos w=100u l=1u ng=25
xmrp repcg mref 0 0 sg13_lv_nmos w=20u l=1u ng=5
xmrn repcs mref 0 0 sg13_lv_nmos w=50u l=1u ng=12

* gate line at a rail for the start-up runs, used only by tran
.param hold=0
.ic v(srv)={hold}

.control
set num_threads=1

* loads at the servo's gate line, with a 1 percent current step
op
let i1 = 10*i(vicg)
let drop1 = v(vdd) - v(outp)
let drop2 = v(vdd) - v(outn)
let servo_v = v(srv)
let tail_margin_v = @n.xdut.xtail.nsg13_lv_nmos[vds] - @n.xdut.xtail.nsg13_lv_nmos[vdss]
let pair_margin_v = @n.xdut.xin2.nsg13_lv_nmos[vds] - @n.xdut.xin2.nsg13_lv_nmos[vdss]
let idd_ma = -1000*i(vdd)
let i1_ma = 1000*i1
let supply = v(vdd)
print i1_ma idd_ma drop1 drop2 servo_v tail_margin_v pair_margin_v
set i1 = "$&i1"
set drop1 = "$&drop1"
set drop2 = "$&drop2"
set servo_v = "$&servo_v"
set supply = "$&supply"
let step1 = 0.01*i1
let step2 = 0.025*i1
alter istepp dc = $&step1
alter istepn dc = $&step2
op
let rdc1_ohm = $drop1/$i1
let rdc2_ohm = $drop2/(2.5*$i1)
let rinc1_ohm = (v(vdd) - v(outp) - $drop1)/(0.01*$i1)
let rinc2_ohm = (v(vdd) - v(outn) - $drop2)/(0.025*$i1)
let ratio1 = rinc1_ohm/rdc1_ohm
let ratio2 = rinc2_ohm/rdc2_ohm
print rdc1_ohm rinc1_ohm ratio1 rdc2_ohm rinc2_ohm ratio2
alter istepp dc = 0
alter istepn dc = 0

* start-up with the gate line held at each rail, then let go
set settle_low_us = 1e6
set settle_high_us = 1e6
foreach rail 0 1
  let level = $rail*$supply
  alterparam hold = $&level
  reset
  tran 10n 20u
  let n = length(time) - 1
  let start_v = v(srv)[0]
  let err = abs(v(srv) - $servo_v)
  let late = err gt 0.002
  let settle = vecmax(time*late)*1e6
  let end_error_mv = 1000*err[n]
  print start_v settle end_error_mv
  if end_error_mv < 2
    if $rail = 0
      set settle_low_us = "$&settle"
    else
      set settle_high_us = "$&settle"
    end
  end
end
let settle_low_us = $settle_low_us
let settle_high_us = $settle_high_us
print settle_low_us settle_high_us

* slow supply ramp from 0 V: time that the sense units spend starved once the
* supply is above 0.6 V, where a gate line held high leaves the loads off
alterparam hold=0
alterparam held=0
alterparam ramp=1m
reset
alter fsinkp gain = 0
alter fsinkn gain = 0
alter fsinkrp gain = 0
alter fsinkrn gain = 0
alter fmirror gain = 1
* a 1 us step stalls at ff_cold where the bias starts (timestep too small at outp)
tran 1u 1.1m 0 0.3u
let starved = (v(vdd) gt 0.6)*((v(vdd) - v(xdut.sensea)) gt 0.2)
let n = length(time) - 1
let dt = time[1,n] - time[0,n-1]
let starved_us = 1e6*n*mean(starved[1,n]*dt)
print starved_us
.endc
.end
