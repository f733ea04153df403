lna_core with the schematic bias
.include cells/mixer_load.spice
.include cells/lna_core_wired.spice
.include cells/bias_gm.spice
.include benches/harness.inc

* both loops closed in the bench, as maglessbalun closes them
xcore vdd 0 rfin outp outn icg ild iota iserv vb2 loopa loopa srva srva lna_core
xbias vdd 0 icg ild iota iserv vb2 rega rega bias_gm
vsrc src 0 dc 0 ac 1

.control
op
let idd_ma = -i(vdd)*1000
if idd_ma < 1
  echo "error: supply current $&idd_ma mA, the bias did not start"
  quit 1
end
print idd_ma

ac lin 1 4e9 4e9
let gain_db = db((v(outp) - v(outn))/v(rfin))
print gain_db
.endc
.end
