bias_gm block bench
.include cells/bias_gm.spice

* supply ramps to vdd, then steps to 0.9 vdd at 15 us for line sensitivity;
* one instance sees both levels, so mismatch samples compare like with like
.param tstep=15u
vsup vdd 0 pwl(0 0 1u {vdd} {tstep} {vdd} {tstep+1u} {0.9*vdd})
vlim vlim 0 pwl(0 0 1u {vdd} {tstep} {vdd} {tstep+1u} {0.9*vdd})

* bias with the loads its outputs see in the core
xdut vdd 0 icg ild iota iserv vb2 rega rega bias_gm
vmcg icg cga 0
xcg cga cga cgs 0 sg13_lv_nmos w=10u l=0.2u ng=2
xcgr cgs 0 0 rppd w=0.4u l=4.3u b=0
vmota iota otaa 0
xota otaa otaa 0 0 sg13_lv_nmos w=80u l=2u ng=8
vmld ild lda 0
xld lda lda 0 0 sg13_lv_nmos w=40u l=1u ng=8
vmsv iserv srva 0
xsv srva srva 0 0 sg13_lv_nmos w=4u l=1u

* bias with its outputs held at their limits, 0.15 V below the supply
xlim vlim 0 icgl ildl iotal iservl vb2l regal regal bias_gm
vlsv iservl 0 0.6
vlcg icgl 0 pwl(0 0 1u {vdd-0.15} {tstep} {vdd-0.15} {tstep+1u} {0.9*vdd-0.15})
vlld ildl 0 pwl(0 0 1u {vdd-0.15} {tstep} {vdd-0.15} {tstep+1u} {0.9*vdd-0.15})
vlota iotal 0 0.7

.control
save vdd icg ild iota iserv vb2 i(vsup) i(vmcg) i(vmota) i(vmld) i(vmsv)
save i(vlcg) i(vlld) i(vlota)
save @n.xdut.xmcgc.nsg13_lv_pmos[vdss] @n.xdut.xmldc.nsg13_lv_pmos[vdss]
save @n.xdut.xmotac.nsg13_lv_pmos[vdss] @n.xdut.xmsvc.nsg13_lv_pmos[vdss]
save @n.xlim.xmcgc.nsg13_lv_pmos[vdss] @n.xlim.xmldc.nsg13_lv_pmos[vdss]
save @n.xlim.xmotac.nsg13_lv_pmos[vdss]
save xdut.cg1 xdut.ld1 xdut.ota1 xdut.sv1 xlim.cg1 xlim.ld1 xlim.ota1
save @n.xdut.xms1.nsg13_lv_pmos[ids] @n.xdut.xms3.nsg13_lv_nmos[ids]
tran 10n 30u

* currents at vdd and at 0.9 vdd
meas tran mcg avg i(vmcg) from=11u to=15u
meas tran mld avg i(vmld) from=11u to=15u
meas tran mota avg i(vmota) from=11u to=15u
meas tran msv avg i(vmsv) from=11u to=15u
meas tran msup avg i(vsup) from=11u to=15u
meas tran lcg avg i(vlcg) from=11u to=15u
meas tran lld avg i(vlld) from=11u to=15u
meas tran lota avg i(vlota) from=11u to=15u
meas tran wcg avg i(vmcg) from=26u to=30u
meas tran wld avg i(vmld) from=26u to=30u
meas tran wota avg i(vmota) from=26u to=30u
meas tran wsv avg i(vmsv) from=26u to=30u
meas tran wlcg avg i(vlcg) from=26u to=30u
meas tran wlld avg i(vlld) from=26u to=30u
let icg_ua = mcg*1e6
let ild_ua = mld*1e6
let iota_ua = mota*1e6
let iserv_ua = msv*1e6
let supply_ua = -msup*1e6
let own_ua = supply_ua - icg_ua - ild_ua - iota_ua - iserv_ua
let icg_limit_ua = lcg*1e6
let ild_limit_ua = lld*1e6
let iota_limit_ua = lota*1e6

* line sensitivity (dI/I)/(dV/V) from 0.9 to 1.0 of vdd
let icg_line = (1 - wcg/mcg)/0.1
let ild_line = (1 - wld/mld)/0.1
let iota_line = (1 - wota/mota)/0.1
let iserv_line = (1 - wsv/msv)/0.1
let icg_limit_line = (1 - wlcg/lcg)/0.1
let ild_limit_line = (1 - wlld/lld)/0.1

* headroom is the cascode's vsd less the model's vdsat, just before the step
let k = floor(mean(time lt 14.9u)*length(time))
let supply = v(vdd)[k]
let icg_headroom_v = v(xdut.cg1)[k] - v(icg)[k] - @n.xdut.xmcgc.nsg13_lv_pmos[vdss][k]
let ild_headroom_v = v(xdut.ld1)[k] - v(ild)[k] - @n.xdut.xmldc.nsg13_lv_pmos[vdss][k]
let iota_headroom_v = v(xdut.ota1)[k] - v(iota)[k] - @n.xdut.xmotac.nsg13_lv_pmos[vdss][k]
let iserv_headroom_v = v(xdut.sv1)[k] - v(iserv)[k] - @n.xdut.xmsvc.nsg13_lv_pmos[vdss][k]
let icg_limit_headroom_v = v(xlim.cg1)[k] - supply + 0.15 - @n.xlim.xmcgc.nsg13_lv_pmos[vdss][k]
let ild_limit_headroom_v = v(xlim.ld1)[k] - supply + 0.15 - @n.xlim.xmldc.nsg13_lv_pmos[vdss][k]
let iota_limit_headroom_v = v(xlim.ota1)[k] - 0.7 - @n.xlim.xmotac.nsg13_lv_pmos[vdss][k]
let mirror_vsd_v = supply - v(xdut.cg1)[k]
let icg_v = v(icg)[k]
let ild_v = v(ild)[k]
let iota_v = v(iota)[k]
let vb2_v = v(vb2)[k]
let n = length(time) - 1
let vb2_low_v = v(vb2)[n]
let startup_leg_ua = @n.xdut.xms1.nsg13_lv_pmos[ids][k]*1e6
let injector_na = @n.xdut.xms3.nsg13_lv_nmos[ids][k]*1e9

print icg_ua ild_ua iota_ua iserv_ua supply_ua own_ua
print icg_line ild_line iota_line iserv_line icg_limit_line ild_limit_line
print icg_v ild_v iota_v vb2_v vb2_low_v mirror_vsd_v
print icg_headroom_v ild_headroom_v iota_headroom_v iserv_headroom_v
print icg_limit_ua ild_limit_ua iota_limit_ua
print icg_limit_headroom_v ild_limit_headroom_v iota_limit_headroom_v
print startup_leg_ua injector_na
.endc
.end
