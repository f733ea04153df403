maglessbalun model fit, lna_core alone: operating point, responses, noise and two tones
.include setup.inc
.include values.inc
.include core.inc

* 50-ohm port with two tones; the port resistor is noiseless, as in the row benches
rsrc src port 50 noisy=0
cblock port rfin 100p
vsrc src tone dc 0 ac 1 sin(0 {emf} {first})
vsecond tone 0 dc 0 sin(0 {emf} {second})

* test currents into the outputs
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

.csparam step={step} stop={stop} saved={saved}

.control
op
let idd_core = -i(vdd)
let v_rfin = v(rfin)
let v_outp = v(outp)
let v_outn = v(outn)
print idd_core v_rfin v_outp v_outn

* forward, from the port
ac lin 96 0.5e9 10e9
let hp = v(outp)/v(rfin)
let hn = v(outn)/v(rfin)
let yin = -i(vsrc)/v(rfin)
let share = v(rfin)/v(src)
wrdata forward.dat real(hp) imag(hp) real(hn) imag(hn) real(yin) imag(yin) real(share) imag(share)

* output impedances, port idle
alter @vsrc[acmag]=0
alter @ioutp[acmag]=1
ac lin 96 0.5e9 10e9
wrdata outp.dat real(v(outp)) imag(v(outp))
alter @ioutp[acmag]=0
alter @ioutn[acmag]=1
ac lin 96 0.5e9 10e9
wrdata outn.dat real(v(outn)) imag(v(outn))
alter @ioutn[acmag]=0
alter @vsrc[acmag]=1

noise v(outp,outn) vsrc lin 96 0.5e9 10e9
setplot previous
wrdata noise.dat inoise_spectrum

* two tones, from the operating point, window after the port's settling
setplot const
save rfin outp outn
tran $&step $&stop $&saved $&step
wrdata tones.dat v(rfin) v(outp) v(outn)
.endc
.end
