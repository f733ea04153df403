bias_gm block bench
.include cells/bias_gm.spice

* supply ramp
vsup vdd 0 pwl(0 0 1u {vdd})

* bias with stand-in loads
xdut vdd 0 icg ild iota iserv vb2 bias_gm
vmcg icg cga 0
xcg1 cga cga cgb 0 sg13_lv_nmos w=16u l=0.5u ng=4
xcg2 cgb cgb 0 0 sg13_lv_nmos w=16u l=0.5u ng=4
vmota iota otaa 0
xota otaa otaa 0 0 sg13_lv_nmos w=1u l=1u
vmld ild lda 0
xld lda lda 0 0 sg13_lv_nmos w=7u l=1u ng=2
vmsv iserv srva 0
xsv srva srva 0 0 sg13_lv_nmos w=1u l=1u

* bias with its outputs held at their limits
xlim vdd 0 icgl ildl iotal iservl vb2l bias_gm
vlsv iservl 0 0.6
vlcg icgl 0 pwl(0 0 1u {vdd-0.15})
vlld ildl 0 pwl(0 0 1u {vdd-0.15})
vlota iotal 0 pwl(0 0 1u 0.7)

.control
save vdd icg ild iota i(vmcg) i(vmota) i(vmld) i(vlcg) i(vlld) i(vlota)
save @n.xdut.xmcg.nsg13_lv_pmos[vdss] @n.xdut.xmld.nsg13_lv_pmos[vdss] @n.xdut.xmota.nsg13_lv_pmos[vdss]
save @n.xlim.xmcg.nsg13_lv_pmos[vdss] @n.xlim.xmld.nsg13_lv_pmos[vdss] @n.xlim.xmota.nsg13_lv_pmos[vdss]
save @n.xdut.xms1.nsg13_lv_pmos[ids]
tran 10n 30u

* currents
meas tran mcg avg i(vmcg) from=25u to=30u
meas tran mld avg i(vmld) from=25u to=30u
meas tran mota avg i(vmota) from=25u to=30u
meas tran lcg avg i(vlcg) from=25u to=30u
meas tran lld avg i(vlld) from=25u to=30u
meas tran lota avg i(vlota) from=25u to=30u
let icg_ua = mcg*1e6
let ild_ua = mld*1e6
let iota_ua = mota*1e6
let icg_limit_ua = lcg*1e6
let ild_limit_ua = lld*1e6
let iota_limit_ua = lota*1e6

* headroom is vds less the model's vdsat, at the last point
let n = length(time) - 1
let supply = v(vdd)[n]
let icg_headroom_v = supply - v(icg)[n] - @n.xdut.xmcg.nsg13_lv_pmos[vdss][n]
let ild_headroom_v = supply - v(ild)[n] - @n.xdut.xmld.nsg13_lv_pmos[vdss][n]
let iota_headroom_v = supply - v(iota)[n] - @n.xdut.xmota.nsg13_lv_pmos[vdss][n]
let icg_limit_headroom_v = 0.15 - @n.xlim.xmcg.nsg13_lv_pmos[vdss][n]
let ild_limit_headroom_v = 0.15 - @n.xlim.xmld.nsg13_lv_pmos[vdss][n]
let iota_limit_headroom_v = supply - 0.7 - @n.xlim.xmota.nsg13_lv_pmos[vdss][n]
let icg_v = v(icg)[n]
let ild_v = v(ild)[n]
let iota_v = v(iota)[n]
let startup_leg_ua = @n.xdut.xms1.nsg13_lv_pmos[ids][n]*1e6

print icg_ua ild_ua iota_ua
print icg_v ild_v iota_v
print icg_headroom_v ild_headroom_v iota_headroom_v
print icg_limit_ua ild_limit_ua iota_limit_ua
print icg_limit_headroom_v ild_limit_headroom_v iota_limit_headroom_v
print startup_leg_ua
.endc
.end
