maglessbalun band sweep for the datasheet curves
.include cells/mixer_load.spice
.include cells/lna_core.spice
.include cells/maglessbalun.spice

xdut vdd 0 rfin outp outn maglessbalun
vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
xmixp outp vmix 0 mixer_load
xmixn outn vmix 0 mixer_load

vsrc src 0 dc 0 ac 1
rsrc src port 50 temp=16.85
cblock port rfin 100p

.control
op
let idd_ma = -i(vdd)*1000
if idd_ma < 1
  echo "error: supply current $&idd_ma mA, the bias did not start"
  quit 1
end

ac lin 91 1e9 10e9
let gain_db = db((v(outp) - v(outn))/v(rfin))
let zin = v(rfin)/(-i(vsrc))
let s11_db = db((zin - 50)/(zin + 50))
let imbalance_db = db(v(outp)/v(outn))
let phase_raw = 180/pi*cph(v(outp)/v(outn))
let phase_deg = phase_raw - 360*floor(phase_raw/360)
wrdata sweep_ac.dat gain_db s11_db imbalance_db phase_deg

noise v(outp,outn) vsrc lin 91 1e9 10e9
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata sweep_noise.dat nf_db
let points = length(nf_db)
echo "sweep_points = $&points"
.endc
.end
