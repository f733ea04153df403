replica loop gain with Tian's probe between loopa and loopb
.include cells/mixer_load.spice
.include cells/lna_core.spice

vdd vdd 0 {vdd}
vmix vmix 0 {vdd}

vport port 0 0
rport port blk 50
cblk blk rfin 100p

xcore vdd 0 rfin outp outn icg ild iota loopa loopb lna_core
xbias vdd 0 icg ild iota bias_gm
xmixp outp vmix 0 mixer_load
xmixn outn vmix 0 mixer_load

* tian probe: voltage injected in series towards loopb, current injected into loopa
vprobe loopb loopa dc 0 ac 1
iprobe 0 loopa dc 0 ac 0

.control
save loopa loopb outp outn i(vprobe)
op
* dc levels
let outp_v = v(outp)
let outn_v = v(outn)
let offset_mv = (v(outp) - v(outn))*1000
let loop_v = v(loopa)
print outp_v outn_v offset_mv loop_v

* voltage injection: tv is the return at loopa over the drive at loopb
ac dec 20 1k 10g
let tv = -v(loopa)/v(loopb)
set vplot = $curplot

* current injection: ti is the current into the loopa side over that into loopb
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let ib = -i(vprobe)
let ti = (1 - ib)/ib

* middlebrook's combination, positive at low frequency for negative feedback
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let f = real(frequency)
let n = length(f)

* low-frequency gain
let t0 = real(t[0])
let t0_db = 20*log10(tmag[0])
print t0_db

* worst margin over every falling unity crossing
let pm = 1000
let fu = 0
let k = 1
while k < n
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

* a loop that never closes, or closes with the wrong sign, prints no figure
if t0 <= 1
  echo "Error: low-frequency loop gain is not above one"
else
  if fu = 0
    echo "Error: no unity-gain crossing"
  else
    let pm_deg = pm
    let ugf_mhz = fu/1e6
    print pm_deg ugf_mhz
  end
end
.endc
.end
