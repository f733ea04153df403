maglessbalun supply rejection at 100 MHz
.include cells/mixer_load.spice
.include cells/lna_core.spice
.include cells/maglessbalun.spice

vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
vmix vmix 0 {vdd}

vport port 0 0
rport port blk 50
cblk blk rfin 100p

xdut vdd 0 rfin outp outn maglessbalun
xmixp outp vmix 0 mixer_load
xmixn outn vmix 0 mixer_load

.control
save vdd outp outn i(vdd)

* started-up current from a supply ramp
tran 20n 30u
meas tran idd_ramp avg i(vdd) from=28u to=30u
if idd_ramp > -1m
  echo "error: bias dead after the supply ramp, supply current $&idd_ramp A"
  quit 1
end
set idd_ramp = $&idd_ramp

* the ac analysis linearises about the dc operating point, so that point
* must be the one the start-up reaches (within the start-up row's 5 percent), not the bias's dead state
op
let idd_op = i(vdd)
let drift = abs(idd_op/$idd_ramp - 1)
if drift > 0.05
  echo "error: operating point off the started-up state, supply current $&idd_op A against $idd_ramp A"
  quit 1
end
let idd_ma = -idd_op*1000
print idd_ma

ac lin 1 100meg 100meg
let psrr_db = 20*log10(mag(v(vdd))/mag(v(outp) - v(outn)))
print psrr_db
.endc
.end
