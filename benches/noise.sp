maglessbalun noise
.include cells/mixer_load.spice
.include cells/lna_core.spice
.include cells/maglessbalun.spice

xdut vdd 0 rfin outp outn maglessbalun
vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
xmixp outp vmix 0 mixer_load
xmixn outn vmix 0 mixer_load

* the source resistor stays at 290 K at every corner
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

noise v(outp,outn) vsrc lin 35 3.1e9 4.8e9
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf)
let nf_min_db = vecmin(nf)
echo "nf_max_db = $&nf_max_db"
echo "nf_min_db = $&nf_min_db"
setplot op1

* contribution table at 4 GHz
noise v(outp) vsrc lin 1 4e9 4e9 1
let total = onoise_spectrum^2
let nfspot = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "contribution table at 4 GHz, output v(outp), spot noise figure $&nfspot dB"
let share = 100*onoise_rsrc^2/total
echo "  source       $&share %"
let share = 100*onoise_n.xdut.xcore.xcg.xm1.nsg13_lv_nmos^2/total
echo "  cg device    $&share %"
let share = 100*onoise_n.xdut.xcore.xcs.xm2.nsg13_lv_nmos^2/total
echo "  cs device    $&share %"
let share = 100*onoise_n.xdut.xcore.xcs.xm2c.nsg13_lv_nmos^2/total
echo "  cs cascode   $&share %"
let share = 100*onoise_n.xdut.xcore.xload.xl1.nsg13_lv_pmos^2/total
echo "  load r1      $&share %"
let share = 100*onoise_n.xdut.xcore.xload.xl2.nsg13_lv_pmos^2/total
echo "  load r2      $&share %"
let share = 100*onoise_n.xdut.xcore.xcg.xrb.nr1^2/total
echo "  rb           $&share %"

noise v(outn) vsrc lin 1 4e9 4e9 1
let total = onoise_spectrum^2
let nfspot = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "contribution table at 4 GHz, output v(outn), spot noise figure $&nfspot dB"
let share = 100*onoise_rsrc^2/total
echo "  source       $&share %"
let share = 100*onoise_n.xdut.xcore.xcg.xm1.nsg13_lv_nmos^2/total
echo "  cg device    $&share %"
let share = 100*onoise_n.xdut.xcore.xcs.xm2.nsg13_lv_nmos^2/total
echo "  cs device    $&share %"
let share = 100*onoise_n.xdut.xcore.xcs.xm2c.nsg13_lv_nmos^2/total
echo "  cs cascode   $&share %"
let share = 100*onoise_n.xdut.xcore.xload.xl1.nsg13_lv_pmos^2/total
echo "  load r1      $&share %"
let share = 100*onoise_n.xdut.xcore.xload.xl2.nsg13_lv_pmos^2/total
echo "  load r2      $&share %"
let share = 100*onoise_n.xdut.xcore.xcg.xrb.nr1^2/total
echo "  rb           $&share %"

noise v(outp,outn) vsrc lin 1 4e9 4e9 1
let total = onoise_spectrum^2
let nfspot = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "contribution table at 4 GHz, output v(outp,outn), spot noise figure $&nfspot dB"
let share = 100*onoise_rsrc^2/total
echo "  source       $&share %"
let share = 100*onoise_n.xdut.xcore.xcg.xm1.nsg13_lv_nmos^2/total
echo "  cg device    $&share %"
let share = 100*onoise_n.xdut.xcore.xcs.xm2.nsg13_lv_nmos^2/total
echo "  cs device    $&share %"
let share = 100*onoise_n.xdut.xcore.xcs.xm2c.nsg13_lv_nmos^2/total
echo "  cs cascode   $&share %"
let share = 100*onoise_n.xdut.xcore.xload.xl1.nsg13_lv_pmos^2/total
echo "  load r1      $&share %"
let share = 100*onoise_n.xdut.xcore.xload.xl2.nsg13_lv_pmos^2/total
echo "  load r2      $&share %"
let share = 100*onoise_n.xdut.xcore.xcg.xrb.nr1^2/total
echo "  rb           $&share %"

.endc
.end
