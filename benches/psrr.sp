maglessbalun supply rejection at 100 MHz and over 100 kHz to 1 GHz
.include cells/mixer_load.spice
.include cells/maglessbalun.spice
.include benches/harness.inc
xdut vdd 0 rfin outp outn maglessbalun
vsrc src 0 dc 0 ac 0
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

alter @vdd[acmag] = 1
ac lin 1 100meg 100meg
let psrr_db = 20*log10(1/mag(v(outp) - v(outn)))
let outp_supply_gain = mag(v(outp))
let outn_supply_gain = mag(v(outn))
print psrr_db
print outp_supply_gain outn_supply_gain

* worst over the sweep, where the loops cross over
ac dec 20 100k 1g
let ripple = mag(v(outp) - v(outn))
let count = length(ripple)
let index = 1
let worst = 0
while index < count
  if ripple[index] > ripple[worst]
    let worst = index
  end
  let index = index + 1
end
let psrr_min_db = 20*log10(1/ripple[worst])
let psrr_min_mhz = real(frequency[worst])/1e6
let outp_supply_gain_at_min = mag(v(outp)[worst])
let outn_supply_gain_at_min = mag(v(outn)[worst])
print psrr_min_db psrr_min_mhz
print outp_supply_gain_at_min outn_supply_gain_at_min
.endc
.end
