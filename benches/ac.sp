maglessbalun ac
.include cells/mixer_load.spice
.include cells/lna_core.spice
.include cells/maglessbalun.spice

xdut vdd 0 rfin outp outn maglessbalun
vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
xmixp outp vmix 0 mixer_load
xmixn outn vmix 0 mixer_load

vsrc src 0 dc 0 ac 1
rsrc src port 50
cblock port rfin 100p

.control
op
let idd_ma = -i(vdd)*1000
if idd_ma < 1
  echo "error: supply current $&idd_ma mA, the bias did not start"
  quit 1
end

* load operating points
let vsd1 = @n.xdut.xcore.xload.xl1.nsg13_lv_pmos[vds]
let vsd2 = @n.xdut.xcore.xload.xl2.nsg13_lv_pmos[vds]
let rdc1_ohm = abs(vsd1/@n.xdut.xcore.xload.xl1.nsg13_lv_pmos[ids])
let rdc2_ohm = abs(vsd2/@n.xdut.xcore.xload.xl2.nsg13_lv_pmos[ids])
let rinc1_ohm = 1/@n.xdut.xcore.xload.xl1.nsg13_lv_pmos[gds]
let rinc2_ohm = 1/@n.xdut.xcore.xload.xl2.nsg13_lv_pmos[gds]
let vsd1_v = abs(vsd1)
let vsd2_v = abs(vsd2)
let outp_v = v(outp)
let outn_v = v(outn)
echo "idd_ma = $&idd_ma"
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "load1_vsd_v = $&vsd1_v"
echo "load2_vsd_v = $&vsd2_v"
echo "load1_rdc_ohm = $&rdc1_ohm"
echo "load1_rinc_ohm = $&rinc1_ohm"
echo "load2_rdc_ohm = $&rdc2_ohm"
echo "load2_rinc_ohm = $&rinc2_ohm"

ac lin 171 1.5e9 10e9
let gain = db((v(outp) - v(outn))/v(rfin))
let zin = v(rfin)/(-i(vsrc))
let s11 = db((zin - 50)/(zin + 50))
meas ac gain_min_db min gain from=3.1e9 to=4.8e9
meas ac s11_max_db max s11 from=3.1e9 to=4.8e9
let imb = db(v(outp)/v(outn))
let phase = 180/pi*cph(v(outp)/v(outn))
meas ac imbalance_db find imb at=4e9
meas ac phase_raw find phase at=4e9
let phase_deg = phase_raw - 360*floor(phase_raw/360)
echo "phase_deg = $&phase_deg"
meas ac gain_4g_db find gain at=4e9
.endc
.end
