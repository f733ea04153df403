maglessbalun model against its own equations
.model card maglessbalun idd=5m vin=0.2 rin=50 cin=0 rser=100 cser=0
+ gp=0.02 taup=10p tzp=0 rp=200 cp=0 dropp=0.25 k3p=0.05
+ gn=-0.03 taun=0 tzn=-5p rn=120 cn=0 dropn=0.3 k3n=-0.05
+ nflat=1e-18 nrise=0 nfall=0
vdd vdd 0 1.2
nlna vdd 0 rfin outp outn card
vin rfin 0 dc 0.2 ac 1
ip 0 outp dc 0
in 0 outn dc 0

.control
op
let outp_dc = v(outp)
let outn_dc = v(outn)
let idd = -i(vdd)
let iin = -i(vin)
print outp_dc outn_dc idd iin

ac lin 1 1e6 1e6
let gain_p = real(v(outp))
let gain_n = real(v(outn))
print gain_p gain_n

* at the outp pole, 1 / (2 pi 10 ps), and at the outn zero, 1 / (2 pi 5 ps)
ac lin 1 15.915494e9 15.915494e9
let pole_p = abs(v(outp))
let pole_p_deg = 180/pi*cph(v(outp))
print pole_p pole_p_deg
ac lin 1 31.830989e9 31.830989e9
let zero_n = abs(v(outn))
let zero_n_deg = 180/pi*cph(v(outn))
print zero_n zero_n_deg

noise v(outp) vin lin 2 1e6 2e6
setplot previous
let input_noise = inoise_spectrum[0]
print input_noise

* loads: a current drawn out of each output
setplot const
dc ip -2m 2m 1m
wrdata load_p.dat v(outp)
dc in -2m 2m 1m
wrdata load_n.dat v(outn)
.endc
.end
