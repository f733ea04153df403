maglessbalun diagnostics: operating points, load resistances, noise contributions
.include cells/mixer_load.spice
.include cells/maglessbalun.spice
.include benches/harness.inc
xdut vdd 0 rfin outp outn maglessbalun
vsrc src 0 dc 0 ac 1
* the live bias point as the guess, and the check that it is the point the supply ramp reaches
.include benches/live_bias.inc
.include benches/live_op.inc

* test current across the cg device (drain outp, source rfin), and a dc step into each output
icancel outp rfin dc 0 ac 0
istep1 outp 0 dc 0
istep2 outn 0 dc 0

* differential output for .noise
ediff diff 0 outp outn 1

.control
op
let idd_ma = -i(vdd)*1000
print idd_ma

* device margins, vds less vdsat
* like instances of one device, so the first stands for all
foreach dev xcg.xm1.nsg13_lv_nmos xcg.xm1r.nsg13_lv_nmos xcs.xm2_1.nsg13_lv_nmos xcs.xm2c.nsg13_lv_nmos xrep.xm1r.nsg13_lv_nmos xrep.xm2r_1.nsg13_lv_nmos xrep.xm2cr.nsg13_lv_nmos xrep.xmt.nsg13_lv_nmos xload.xtail.nsg13_lv_nmos
  let vds = abs(@n.xdut.xcore.{$dev}[vds])
  let vdsat = abs(@n.xdut.xcore.{$dev}[vdss])
  let ids_ua = abs(@n.xdut.xcore.{$dev}[ids])*1e6
  let margin_mv = 1000*(vds - vdsat)
  echo "margin $dev: ids $&ids_ua uA, vds $&vds V, vdsat $&vdsat V, margin $&margin_mv mV"
end
* servo sense currents against the load unit current
let i1_ma = 1000*abs(@n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[ids])
let unit_ua = 1e6*abs(@n.xdut.xcore.xload.xl1.nsg13_lv_pmos[ids])
let sensea_ua = 1e6*abs(@n.xdut.xcore.xload.xua1.nsg13_lv_pmos[ids])
let senseb_ua = 1e6*abs(@n.xdut.xcore.xload.xub1.nsg13_lv_pmos[ids])
let sensea_ratio = sensea_ua/unit_ua
let senseb_ratio = senseb_ua/unit_ua
let diode_ua = 1e6*abs(@n.xdut.xcore.xcg.xm1r.nsg13_lv_nmos[ids])
let comp_ua = 1e6*abs(@n.xdut.xcore.xcg.xms.nsg13_lv_nmos[ids])
let ild_ua = 1e6*abs(@n.xdut.xcore.xload.xid.nsg13_lv_nmos[ids])
let i1_over_diode = 1000*i1_ma/diode_ua
print i1_ma unit_ua sensea_ratio senseb_ratio diode_ua comp_ua ild_ua i1_over_diode
let outp_v = v(outp)
let outn_v = v(outn)
let gate_v = v(xdut.srva)
let loop_v = v(xdut.loopa)
print outp_v outn_v gate_v loop_v

* load resistances from a 20 uA dc step, device current from the model, not its gds
* R1 is twelve like instances and R2 thirty
let vsd1 = v(vdd) - v(outp)
let vsd2 = v(vdd) - v(outn)
let id1 = 12*abs(@n.xdut.xcore.xload.xl1.nsg13_lv_pmos[ids])
let id2 = 30*abs(@n.xdut.xcore.xload.xl2.nsg13_lv_pmos[ids])
set vsd1 = "$&vsd1"
set vsd2 = "$&vsd2"
set id1 = "$&id1"
set id2 = "$&id2"
alter istep1 dc = 20u
alter istep2 dc = 20u
op
let load1_rdc_ohm = $vsd1/$id1
let load2_rdc_ohm = $vsd2/$id2
let load1_rinc_ohm = (v(vdd) - v(outp) - $vsd1)/(12*abs(@n.xdut.xcore.xload.xl1.nsg13_lv_pmos[ids]) - $id1)
let load2_rinc_ohm = (v(vdd) - v(outn) - $vsd2)/(30*abs(@n.xdut.xcore.xload.xl2.nsg13_lv_pmos[ids]) - $id2)
let load1_ratio = load1_rinc_ohm/load1_rdc_ohm
let load2_ratio = load2_rinc_ohm/load2_rdc_ohm
let load1_vsd_v = $vsd1
let load2_vsd_v = $vsd2
print load1_vsd_v load1_rdc_ohm load1_rinc_ohm load1_ratio
print load2_vsd_v load2_rdc_ohm load2_rinc_ohm load2_ratio
alter istep1 dc = 0
alter istep2 dc = 0

* cancelling: the cg device's channel current to outp alone and to outp - outn,
* and the same against the signal gain of each
op
ac lin 1 4e9 4e9
let signal_outp_db = db(v(outp)/v(rfin))
let signal_diff_db = db((v(outp) - v(outn))/v(rfin))
set signal_outp_db = "$&signal_outp_db"
set signal_diff_db = "$&signal_diff_db"
alter @vsrc[acmag] = 0
alter @icancel[acmag] = 1
ac lin 1 4e9 4e9
let cg_to_outp_dbohm = db(v(outp))
let cg_to_diff_dbohm = db(v(outp) - v(outn))
let cg_cancelling_db = cg_to_outp_dbohm - cg_to_diff_dbohm
let cg_suppression_db = cg_cancelling_db + $signal_diff_db - $signal_outp_db
print cg_to_outp_dbohm cg_to_diff_dbohm cg_cancelling_db cg_suppression_db
alter @icancel[acmag] = 0
alter @vsrc[acmag] = 1

* contribution tables at 4 GHz, as shares of each output's noise power
foreach out outp outn diff
  noise v($out) vsrc lin 1 4e9 4e9 1
  let nf_spot = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
  echo "contributions at v($out), spot noise figure $&nf_spot dB"
  * the port resistor is noiseless, so its share is added to the circuit's own
  let source = 4*1.380649e-23*290*50*(onoise_spectrum/inoise_spectrum)^2
  let total = onoise_spectrum^2 + source
  let share = 100*source/total
  echo "  source (290 K)  $&share %"
  let m2 = 0
  foreach k 1 2 3 4 5 6 7 8
    let m2 = m2 + onoise_n.xdut.xcore.xcs.xm2_{$k}.nsg13_lv_nmos^2
  end
  let m2c = onoise_n.xdut.xcore.xcs.xm2c.nsg13_lv_nmos^2 + onoise_n.xdut.xcore.xcs.xm2c_2.nsg13_lv_nmos^2
  let rb = 0
  foreach k 1 2 3
    let rb = rb + onoise_n.xdut.xcore.xcg.xrb{$k}.nr1^2
  end
  let r1 = onoise_n.xdut.xcore.xload.xl1.nsg13_lv_pmos^2
  foreach k 2 3 4 5 6 7 8 9 10 11 12
    let r1 = r1 + onoise_n.xdut.xcore.xload.xl1_{$k}.nsg13_lv_pmos^2
  end
  let r2 = onoise_n.xdut.xcore.xload.xl2.nsg13_lv_pmos^2
  foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    let r2 = r2 + onoise_n.xdut.xcore.xload.xl2_{$k}.nsg13_lv_pmos^2
  end
  let m1 = onoise_n.xdut.xcore.xcg.xm1.nsg13_lv_nmos^2
  let share = 100*m1/total
  echo "  M1  $&share %"
  let share = 100*m2/total
  echo "  M2 (eight instances)  $&share %"
  let share = 100*m2c/total
  echo "  M2c (two instances)  $&share %"
  let share = 100*r1/total
  echo "  load R1 (twelve instances)  $&share %"
  let share = 100*r2/total
  echo "  load R2 (thirty instances)  $&share %"
  let share = 100*rb/total
  echo "  Rb (three units)  $&share %"
  let listed = source + m1 + m2 + m2c + r1 + r2 + rb
  let share = 100*(total - listed)/total
  echo "  the rest  $&share %"
  destroy all
end
.endc
.end
