maglessbalun model runs: gain at 4 GHz, noise over the band and two tones
.include setup.inc
.include values.inc
.include params.inc
nlna vdd 0 rfin outp outn lna

* the harness of the row benches, with the supply held from the start for the tones
vdd vdd 0 {vdd}
rsrc src port 50 noisy=0
cblock port rfin 100p
vmix vmix 0 {vdd}
xmixp outp vmix 0 mixer_load
xmixn outn vmix 0 mixer_load
vsrc src tone dc 0 ac 1 sin(0 {emf} {first})
vsecond tone 0 dc 0 sin(0 {emf} {second})
.csparam step={step} stop={stop} saved={saved}

.control
op
ac lin 1 4e9 4e9
let model_gain_db = db((v(outp) - v(outn))/v(rfin))
print model_gain_db

noise v(outp,outn) vsrc lin 35 3.1e9 4.8e9
setplot previous
wrdata model_noise.dat inoise_spectrum

setplot const
save rfin outp outn
tran $&step $&stop $&saved $&step
wrdata model_tones.dat v(rfin) v(outp) v(outn)
.endc
.end
