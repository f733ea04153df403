maglessbalun noise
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

* the port resistor is noiseless, so its 290 K noise is added here
noise v(outp,outn) vsrc lin 35 3.1e9 4.8e9
setplot noise1
let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf = 10*log10(factor)
let nf_max_db = vecmax(nf)
let nf_min_db = vecmin(nf)
print nf_max_db nf_min_db
.endc
.end
