maglessbalun ac
.include cells/mixer_load.spice
.include cells/maglessbalun.spice
.include benches/harness.inc
xdut vdd 0 rfin outp outn maglessbalun
vsrc src 0 dc 0 ac 1
.include benches/live_bias.inc
.include benches/live_op.inc

.control
op
let idd_ma = -i(vdd)*1000
if idd_ma < 1
  echo "error: supply current $&idd_ma mA, the bias did not start"
  quit 1
end
print idd_ma

ac lin 181 1e9 10e9
let gain = db((v(outp) - v(outn))/v(rfin))
let zin = v(rfin)/(-i(vsrc))
let s11 = db((zin - 50)/(zin + 50))
meas ac gain_min_db min gain from=3.1e9 to=4.8e9
meas ac s11_max_db max s11 from=3.1e9 to=4.8e9
meas ac gain_4g_db find gain at=4e9

* balance at 4 GHz, phase wrapped into 0 to 360 degrees
let imb = db(v(outp)/v(outn))
let phase = 180/pi*cph(v(outp)/v(outn))
meas ac imbalance_db find imb at=4e9
meas ac phase_raw find phase at=4e9
let phase_deg = phase_raw - 360*floor(phase_raw/360)
print phase_deg
.endc
.end
