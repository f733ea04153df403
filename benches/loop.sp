replica loop and load servo gains with Tian's probe
.include cells/mixer_load.spice
.include cells/lna_core_wired.spice
.include cells/bias_gm.spice
.include benches/harness.inc
xcore vdd 0 rfin outp outn icg ild iota iserv vb2 loopa loopb srva srvb lna_core
xbias vdd 0 icg ild iota iserv vb2 bias_gm
vsrc src 0 dc 0

* tian probes: a voltage in series from the output side (a) to the input side (b),
* and a current into the output side; each loop is probed with the other closed
vprobe_loop loopb loopa dc 0 ac 0
iprobe_loop 0 loopa dc 0 ac 0
vprobe_srv srvb srva dc 0 ac 0
iprobe_srv 0 srva dc 0 ac 0

.control
set live_nets = ( outp outn loopa srva )
.endc
.include benches/live_op.inc

.control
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
