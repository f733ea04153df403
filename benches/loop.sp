replica loop and load servo gains with Tian's probe
.include cells/mixer_load.spice
.include cells/lna_core.spice
.include cells/bias_gm.spice

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vmix vmix 0 {vdd}

vport port 0 0
rport port blk 50 noisy=0
cblk blk rfin 100p

xcore vdd 0 rfin outp outn icg ild iota iserv vb2 loopa loopb srva srvb lna_core
xbias vdd 0 icg ild iota iserv vb2 bias_gm
xmixp outp vmix 0 mixer_load
xmixn outn vmix 0 mixer_load

* tian probes: a voltage in series from the output side (a) to the input side (b),
* and a current into the output side; each loop is probed with the other closed
vprobe_loop loopb loopa dc 0 ac 0
iprobe_loop 0 loopa dc 0 ac 0
vprobe_srv srvb srva dc 0 ac 0
iprobe_srv 0 srva dc 0 ac 0

.control
save outp outn loopa loopb srva srvb i(vprobe_loop) i(vprobe_srv)

* operating point against the end of a supply ramp
op
let outp_op = v(outp)
let outn_op = v(outn)
let loopa_op = v(loopa)
let srva_op = v(srva)
set outp_op = "$&outp_op"
set outn_op = "$&outn_op"
set loopa_op = "$&loopa_op"
set srva_op = "$&srva_op"
print outp_op outn_op loopa_op srva_op
tran 20n 40u 0 50n
let n = length(time) - 1
let worst = max(abs(v(outp)[n] - $outp_op), abs(v(outn)[n] - $outn_op))
let worst = max(worst, abs(v(loopa)[n] - $loopa_op))
let worst = max(worst, abs(v(srva)[n] - $srva_op))
let live_op_error_mv = 1000*worst
echo "live_op_error_mv $&live_op_error_mv"
if live_op_error_mv > 2
  echo "error: operating point is not the one the supply ramp reaches"
  quit 1
end
destroy all

set worst_pm = 1000
set found = 0
foreach name loop srv
  op
  * voltage injection: tv is the return over the drive
  alter @vprobe_{$name}[acmag] = 1
  alter @iprobe_{$name}[acmag] = 0
  ac dec 20 1k 10g
  let tv = -v({$name}a)/v({$name}b)
  set vplot = $curplot

  * current injection: ti is the current into the output side over that into the input side
  alter @vprobe_{$name}[acmag] = 0
  alter @iprobe_{$name}[acmag] = 1
  ac dec 20 1k 10g
  let ib = -i(vprobe_{$name})
  let ti = (1 - ib)/ib
  alter @iprobe_{$name}[acmag] = 0

  * middlebrook's combination, positive at low frequency for negative feedback
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  let f = real(frequency)
  let npts = length(f)
  let t0 = real(t[0])
  let t0_db = 20*log10(tmag[0])

  * worst margin over every falling unity crossing
  let pm = 1000
  let fu = 0
  let k = 1
  while k < npts
    if tmag[k-1] >= 1
      if tmag[k] < 1
        let x = log10(tmag[k-1])/(log10(tmag[k-1]) - log10(tmag[k]))
        let fk = 10^(log10(f[k-1]) + x*(log10(f[k]) - log10(f[k-1])))
        let phk = tph[k-1] + x*(tph[k] - tph[k-1])
        let pmk = 180 + phk
        if pmk < pm
          let pm = pmk
          let fu = fk
        end
      end
    end
    let k = k + 1
  end

  * a loop that never closes, or closes with the wrong sign, gives no figure
  if t0 <= 1
    echo "error: $name loop: low-frequency gain is not above one"
  else
    if fu = 0
      echo "error: $name loop: no unity-gain crossing"
    else
      let pm_{$name}_deg = pm
      let ugf_{$name}_mhz = fu/1e6
      let gain_{$name}_db = t0_db
      print pm_{$name}_deg ugf_{$name}_mhz gain_{$name}_db
      let count = $found + 1
      set found = "$&count"
      if pm < $worst_pm
        set worst_pm = "$&pm"
      end
    end
  end
end

if $found = 2
  let pm_deg = $worst_pm
  print pm_deg
else
  echo "error: $found of 2 loops gave a margin"
end
.endc
.end
