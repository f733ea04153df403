* known loops around a 1.2 V supply, each broken at its own probe pair

vdd vdd 0 1.2

* one: a single pole, 50 at dc and 10 kHz, with half its load on the input side
* so that the voltage injection alone reads twice the gain
vmone mone 0 0.4
gone onea mone oneb mone 1m
rone onea mone 100k
cone onea mone 318.31p
rinone oneb mone 100k
vprobe_one oneb onea dc 0 ac 0
iprobe_one 0 onea dc 0 ac 0

* two: 100 at dc, poles at 10 kHz and 1 MHz
vmtwo mtwo 0 0.9
gtwo1 twox mtwo twob mtwo 1m
rtwo1 twox mtwo 100k
ctwo1 twox mtwo 159.155p
gtwo2 mtwo twoa twox mtwo 2m
rtwo2 twoa mtwo 1k
ctwo2 twoa mtwo 318.31p
rintwo twob mtwo 1k
vprobe_two twob twoa dc 0 ac 0
iprobe_two 0 twoa dc 0 ac 0

* low: 0.5 at dc
vmlow mlow 0 0.6
glow lowa mlow lowb mlow 10u
rlow lowa mlow 100k
clow lowa mlow 100p
rinlow lowb mlow 100k
vprobe_low lowb lowa dc 0 ac 0
iprobe_low 0 lowa dc 0 ac 0

* wrong: 10 at dc with the sign of positive feedback
vmwrong mwrong 0 0.6
gwrong mwrong wronga wrongb mwrong 1m
rwrong wronga mwrong 10k
cwrong wronga mwrong 100p
rinwrong wrongb mwrong 10k
vprobe_wrong wrongb wronga dc 0 ac 0
iprobe_wrong 0 wronga dc 0 ac 0
