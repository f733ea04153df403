maglessbalun whole LNA from a supply ramp with a 4 GHz tone
.include cells/mixer_load.spice
.include cells/maglessbalun.spice
.include benches/harness.inc
xdut vdd 0 rfin outp outn maglessbalun

* tone of -40 dBm available, switched on at 30 us once the bias has settled,
* then 20 cycles to settle and 40 cycles measured
.param frf=4g tone=30u settle=20 cycles=40
.param emf={sqrt(8*50*1e-7)}
.param tstart={tone + settle/frf} tstop={tstart + cycles/frf}
.csparam frf={frf} tone={tone} emf={emf} tstart={tstart} tstop={tstop}
vsrc src 0 dc 0 sin(0 {emf} {frf} {tone} 0 0)

* edges every 12.5 ps from the tone on cap the time step there and only there,
* because a global max step that short would cost the whole start-up
vstep step 0 pulse(0 1 {tone} 12.5p 12.5p 12.5p 50p)

.control
save vdd rfin outp outn i(vdd)
tran 10n $&tstop 0 20n

* window resolution
let inside = (time ge tstart) * (time le tstop)
let points = mean(inside)*length(time)
let least = 20*(tstop - tstart)*frf
if points < least
  echo "error: $&points time points in the window, at least $&least needed"
  quit 1
end

* bias alive and settled before the tone
let early_from = tone - 5.5u
let early_to = tone - 5u
let late_from = tone - 0.5u
meas tran idd_early avg i(vdd) from=$&early_from to=$&early_to
meas tran idd_late avg i(vdd) from=$&late_from to=$&tone
meas tran outp_early avg v(outp) from=$&early_from to=$&early_to
meas tran outp_late avg v(outp) from=$&late_from to=$&tone
meas tran outn_early avg v(outn) from=$&early_from to=$&early_to
meas tran outn_late avg v(outn) from=$&late_from to=$&tone
let idd_ma = -idd_late*1000
let drift_mv = 1000*max(abs(outp_late - outp_early), abs(outn_late - outn_early))
if idd_ma < 1
  echo "error: bias dead, supply current $&idd_ma mA"
  quit 1
end
if drift_mv > 5
  echo "error: outputs still moving $&drift_mv mV in the 5 us before the tone"
  quit 1
end

* 4 GHz projections over the whole cycles of the window
let phase = 2*pi*frf*time
let diff = v(outp) - v(outn)
let rf_cos = v(rfin)*cos(phase)
let rf_sin = v(rfin)*sin(phase)
let diff_cos = diff*cos(phase)
let diff_sin = diff*sin(phase)
let supply = -v(vdd)*i(vdd)
meas tran rf_c integ rf_cos from=$&tstart to=$&tstop
meas tran rf_s integ rf_sin from=$&tstart to=$&tstop
meas tran diff_c integ diff_cos from=$&tstart to=$&tstop
meas tran diff_s integ diff_sin from=$&tstart to=$&tstop
meas tran power avg supply from=$&tstart to=$&tstop

let rf_amp = sqrt(rf_c^2 + rf_s^2)
let diff_amp = sqrt(diff_c^2 + diff_s^2)
if rf_amp*2/(tstop - tstart) < emf/4
  echo "error: no tone at rfin"
  quit 1
end

let gain_db = 20*log10(diff_amp/rf_amp)
let power_mw = power*1000
print idd_ma drift_mv
print gain_db
print power_mw
.endc
.end
