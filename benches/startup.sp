maglessbalun start-up bench
.include cells/mixer_load.spice
.include cells/maglessbalun.spice
.include benches/harness.inc
xdut vdd 0 rfin outp outn maglessbalun
vsrc src 0 dc 0

* live bias point, which only the reference can reach from a held supply
.include benches/live_bias.inc

.control
save vdd i(vdd) xdut.xbias.pb
set broken = 0

* reference: operating point forced live, then a transient at constant vdd
alterparam held=1
reset
op
let idd_op = -i(vdd)
set idd_op = "$&idd_op"
tran 10n 10u
let idd = -i(vdd)
let n = length(time) - 1
let final = -1
meas tran final avg idd from=6u to=10u > /dev/null
let live = v(vdd)[n] - v(xdut.xbias.pb)[n]
if final <= 0
  echo "error: reference supply current not measured"
  set broken = 1
end
if live < 0.2
  echo "error: reference bias core is not live"
  set broken = 1
end
if abs(final/$idd_op - 1) > 0.02
  echo "error: reference transient left the operating point"
  set broken = 1
end
set idd_ref = "$&final"

* ramps of 1 us and 1 ms
* the slow ramp's step is capped at 0.25 us, because the load servo's start-up
* snaps in under a microsecond part way up the ramp and an uncapped step stalls
* there. a 50 ns cap gave the same settling times within 0.03 us at ss_hot,
* ss_cold and ff_cold
alterparam held=0
set worst_settle = 0
set worst_ratio = 1
set worst_idd = 0
set line_sensitivity = -1
foreach ramp 1u 1m
  alterparam ramp=$ramp
  reset
  if $ramp eq 1u
    set tstop = 41e-6
    tran 10n 41u 0 20n
  else
    set tstop = 1.04e-3
    tran 0.25u 1.04m 0 0.25u
  end
  let idd = -i(vdd)
  let n = length(time) - 1
  let vfinal = v(vdd)[n]
  let tend = time[n]
  if tend < 0.999*$tstop
    echo "error: ramp $ramp transient stopped at $&tend s"
    set broken = 1
  end
  let t90 = -1
  meas tran t90 when v(vdd)=0.9*vfinal cross=1 > /dev/null
  let final = -1
  meas tran final avg idd from=tend-4u to=tend > /dev/null
  if t90 <= 0
    echo "error: supply never reached 90 percent"
    set broken = 1
  end
  if final <= 0
    echo "error: final supply current not measured"
    set broken = 1
  end

  * last sample outside the 2 percent band
  let outside = abs(idd - final) gt 0.02*abs(final)
  let tlast = vecmax(time*outside)
  let settle = (tlast - t90)*1e6
  if settle < 0
    let settle = 0
  end
  let ratio = final/$idd_ref
  echo "ramp $ramp: settle $&settle us, idd $&final A, ratio $&ratio"
  if settle > $worst_settle
    set worst_settle = "$&settle"
  end
  if abs(ratio - 1) >= abs($worst_ratio - 1)
    set worst_ratio = "$&ratio"
    set worst_idd = "$&final"
  end

  * line sensitivity (dI/I)/(dV/V) from 0.9 to 1.0 of vdd, on the slow ramp
  if $ramp eq 1m
    let i90 = -1
    meas tran i90 find idd at=t90 > /dev/null
    let sens = ((final - i90)/final)/0.1
    set line_sensitivity = "$&sens"
  end
end

* a missing crossing or a dead reference fails both figures
if $broken eq 1
  set worst_settle = 1e6
  set worst_ratio = 0
end
let settle_us = $worst_settle
let idd_ratio = $worst_ratio
let idd_ma = $worst_idd*1e3
let idd_ref_ma = $idd_ref*1e3
let line_sensitivity = $line_sensitivity
print settle_us idd_ratio idd_ma idd_ref_ma line_sensitivity
.endc
.end
