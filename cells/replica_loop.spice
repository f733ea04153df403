* replica_loop
.subckt replica_loop vdd vss vb1 vb2 repcg repcs iota loopa loopb

* cg replica at 1/4
xm1r repcg vb1 srcg vss sg13_lv_nmos w=25u l=0.2u ng=5 rfmode=1 ; M1/4, M1's 5 um fingers and length
xrb1 srcg rb1 vss rppd w=4u l=4.3u b=0 ; four Rb units in series, so 4 Rb holds exactly
xrb2 rb1 rb2 vss rppd w=4u l=4.3u b=0 ; Rb unit
xrb3 rb2 rb3 vss rppd w=4u l=4.3u b=0 ; Rb unit
xrb4 rb3 vss vss rppd w=4u l=4.3u b=0 ; Rb unit

* cs replica at 1/4
xm2r cas loopb vss vss sg13_lv_nmos w=30u l=0.13u ng=3 rfmode=1 ; M2/4, M2's 10 um fingers
xm2cr repcs vb2 cas vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1 ; M2c/4, the ratio must stay exactly that of M2 so the two drains sit alike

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
