replica loop, load servo and icg regulator gains with Tian's probe
.include cells/mixer_load.spice
.include cells/lna_core_wired.spice
.include cells/bias_gm.spice
.include benches/harness.inc
xcore vdd 0 rfin outp outn icg ild iota iserv vb2 loopa loopb srva srvb lna_core
xbias vdd 0 icg ild iota iserv vb2 rega regb bias_gm
vsrc src 0 dc 0

* probes, each idle while another loop is probed
vprobe_loop loopb loopa dc 0 ac 0
iprobe_loop 0 loopa dc 0 ac 0
vprobe_srv srvb srva dc 0 ac 0
iprobe_srv 0 srva dc 0 ac 0
vprobe_reg regb rega dc 0 ac 0
iprobe_reg 0 rega dc 0 ac 0

.control
set live_nets = ( outp outn loopa srva rega )
.endc
.include benches/live_op.inc

* loop amplifier outputs at the operating point
* the replica loop's ota output is inside the drawn core, so it is found from
* loopa, which its divider holds at 3/5 of the way from iota
.control
set loop_names = ( loop srv reg )
op
let out_loop = v(iota) + 5/3*(v(loopa) - v(iota))
let out_srv = v(srva)
let out_reg = v(rega)
.endc
.include benches/loop_gain.inc
.end
