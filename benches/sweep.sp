maglessbalun band sweep for the datasheet curves
.include cells/mixer_load.spice
.include cells/maglessbalun.spice
.include benches/harness.inc
xdut vdd 0 rfin outp outn maglessbalun
vsrc src 0 dc 0 ac 1
.include benches/live_bias.inc
.include benches/live_op.inc

.control
op
ac lin 91 1e9 10e9
let gain_db = db((v(outp) - v(outn))/v(rfin))
let zin = v(rfin)/(-i(vsrc))
let s11_db = db((zin - 50)/(zin + 50))
let imbalance_db = db(v(outp)/v(outn))
let phase_raw = 180/pi*cph(v(outp)/v(outn))
let phase_deg = phase_raw - 360*floor(phase_raw/360)
wrdata sweep_ac.dat gain_db s11_db imbalance_db phase_deg

* the port resistor is noiseless, so its 290 K noise is added here
noise v(outp,outn) vsrc lin 91 1e9 10e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata sweep_noise.dat nf_db
let points = length(nf_db)
echo "sweep_points = $&points"
.endc
.end
