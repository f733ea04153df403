* tian's probe at every break pair named in loop_names: vprobe_NAME from NAMEa to
* NAMEb and iprobe_NAME into NAMEa, both idle at dc; the bench leaves the loop
* amplifier's output as out_NAME in the plot of its operating point
.control
set op_plot = $curplot
let loop_supply = v(vdd)
set loops = 0
set rails = 0
set gains = 0
set closed = 0
set worst_pm = 1000
set worst_gain = 1000
set worst_rail = 1e6

foreach name $loop_names
  let count = $loops + 1
  set loops = "$&count"

  * distance of the loop amplifier's output from the rails
  * a missing output keeps the stand-in, which no bench gives
  let out = 1e3
  let out = {$op_plot}.out_{$name}
  let supply = {$op_plot}.loop_supply
  if out < 100
    let rail_{$name}_mv = 1000*min(out, supply - out)
    print rail_{$name}_mv
    let rail = rail_{$name}_mv
    let count = $rails + 1
    set rails = "$&count"
    if rail < $worst_rail
      set worst_rail = "$&rail"
    end
  else
    echo "error: $name loop: no out_$name at the operating point"
  end

  * voltage injection: tv is the return over the drive
  alter @vprobe_{$name}[acmag] = 1
  alter @iprobe_{$name}[acmag] = 0
  ac dec 20 10 10g
  let tv = -v({$name}a)/v({$name}b)
  set vplot = $curplot

  * current injection: ti is the current into the output side over that into the input side
  alter @vprobe_{$name}[acmag] = 0
  alter @iprobe_{$name}[acmag] = 1
  ac dec 20 10 10g
  let ib = -i(vprobe_{$name})
  let ti = (1 - ib)/ib
  set iplot = $curplot
  alter @iprobe_{$name}[acmag] = 0

  * middlebrook's combination, positive at low frequency for negative feedback
  * a probe or sweep that failed leaves the stand-in, which reads as no feedback
  let t = 0
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  let f = real(frequency)
  let npts = length(f)

  * an if on a vector that failed to evaluate is false, so each test passes only on a computed value
  let t0 = real(t[0])
  if t0 > 0
    let gain_{$name}_db = 20*log10(tmag[0])
    print gain_{$name}_db
    let gain = gain_{$name}_db
    let count = $gains + 1
    set gains = "$&count"
    if gain < $worst_gain
      set worst_gain = "$&gain"
    end
  else
    echo "error: $name loop: the feedback is not negative at low frequency"
  end

  * worst margin over every falling unity crossing
  let pm = 1000
  let fu = 0
  if tmag[0] > 1
    if t0 > 0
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
      if fu > 0
        let pm_{$name}_deg = pm
        let ugf_{$name}_mhz = fu/1e6
        print pm_{$name}_deg ugf_{$name}_mhz
        let count = $closed + 1
        set closed = "$&count"
        if pm < $worst_pm
          set worst_pm = "$&pm"
        end
      else
        echo "error: $name loop: no unity-gain crossing"
      end
    end
  else
    echo "error: $name loop: low-frequency gain is not above one"
  end

  * no later loop may read this one's sweeps
  destroy $vplot $iplot
  setplot $op_plot
end

* worst of all loops, only once every loop gave its figure
if $closed = $loops
  let pm_deg = $worst_pm
  print pm_deg
else
  echo "error: $closed of $loops loops gave a margin"
end
if $gains = $loops
  let gain_min_db = $worst_gain
  print gain_min_db
end
if $rails = $loops
  let rail_min_mv = $worst_rail
  print rail_min_mv
end
.endc
