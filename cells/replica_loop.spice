* replica_loop
.subckt replica_loop vdd vss vb1 vb2 repcg repcs iota loopa loopb

* cg replica
xm1r repcg vb1 srcg vss sg13_lv_nmos w=90u l=0.2u ng=18 rfmode=1 ; M1/2
xrb srcg vss vss rppd w=2u l=4.37u b=0 ; one Rb unit, 2 Rb

* cs replica
xm2r_1 cas loopb vss vss sg13_lv_nmos w=25u l=0.13u ng=3 rfmode=1 ; four of the eight M2 instances
xm2r_2 cas loopb vss vss sg13_lv_nmos w=25u l=0.13u ng=3 rfmode=1
xm2r_3 cas loopb vss vss sg13_lv_nmos w=25u l=0.13u ng=3 rfmode=1
xm2r_4 cas loopb vss vss sg13_lv_nmos w=25u l=0.13u ng=3 rfmode=1
xm2cr repcs vb2 cas vss sg13_lv_nmos w=120u l=0.13u ng=12 rfmode=1 ; M2c/2, kept exactly in the ratio of M2 so that both drains sit alike

* ota
* the pair is thick-oxide because xmib's gate (repcg) sits up to 0.6 V above its drain
* (loopa) at ff_cold, more than an lv threshold. at the ss corners it pulls the tail out of
* saturation, to 60 to 80 percent of iota, which only lowers the unity-gain frequency.
xmd iota iota vss vss sg13_lv_nmos w=10u l=2u ng=2 ; tail reference at low overdrive, iota about 0.37 V
xmt tail iota vss vss sg13_lv_nmos w=10u l=2u ng=2 ; 1:1, a 20 uA tail
xmia mir repcs tail vss sg13_hv_nmos w=20u l=1u ng=2 ; 0.6 V threshold at ff_cold, 1.6 mV sigma
xmib loopa repcg tail vss sg13_hv_nmos w=20u l=1u ng=2 ; matched to xmia
xmla mir mir vdd vdd sg13_lv_pmos w=2u l=1u ; small gate area puts the mirror pole near 170 MHz at tt
xmlb loopa mir vdd vdd sg13_lv_pmos w=2u l=1u ; matched to xmla
xcc loopa vss cap_cmim w=36u l=36u ; 2 pF dominant pole, 40 MHz unity gain, bottom plate on vss

* estimated wire loads
xw1 repcg vss cparasitic c=10f
xw2 repcs vss cparasitic c=10f
xw3 loopa vss cparasitic c=10f
xw4 loopb vss cparasitic c=5f
xw5 mir vss cparasitic c=3f
xw6 tail vss cparasitic c=3f
xw7 cas vss cparasitic c=2f
xw8 srcg vss cparasitic c=3f
.ends
