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
xmd iota iota vss vss sg13_lv_nmos w=10u l=2u ng=2 ; tail reference
xmt tail iota vss vss sg13_lv_nmos w=10u l=2u ng=2
xmia mir repcs tail vss sg13_lv_nmos w=20u l=4u ng=2 ; 80 um2, about 0.8 mV offset sigma with the mirror
xmib amp repcg tail vss sg13_lv_nmos w=20u l=4u ng=2
xmla mir mir vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ; weak inversion for a low vsg, short so the mirror pole stays well above the loop crossover
xmlb amp mir vdd vdd sg13_lv_pmos w=40u l=1u ng=4

* level shift and compensation
* the pair cannot pull amp down to the cs gate level at ff_cold, so loopa is taken
* from a divider at 2/5 of the way from iota to amp. iota follows the nmos threshold
* as the cs gate does. the divider is compensated (cf/cc = 2/3), and a matching
* string on mir draws the same current, so the divider adds no offset.
xrd1 amp da1 vss rhigh w=0.5u l=44u b=0 ; 120 kohm unit
xrd2 da1 da2 vss rhigh w=0.5u l=44u b=0
xrd3 da2 da3 vss rhigh w=0.5u l=44u b=0
xrd4 da3 da4 vss rhigh w=0.5u l=44u b=0
xrd5 da4 da5 vss rhigh w=0.5u l=44u b=0
xrd6 da5 loopa vss rhigh w=0.5u l=44u b=0
xrd7 loopa db1 vss rhigh w=0.5u l=44u b=0
xrd8 db1 db2 vss rhigh w=0.5u l=44u b=0
xrd9 db2 db3 vss rhigh w=0.5u l=44u b=0
xrd10 db3 iota vss rhigh w=0.5u l=44u b=0
xrm1 mir ma1 vss rhigh w=0.5u l=44u b=0
xrm2 ma1 ma2 vss rhigh w=0.5u l=44u b=0
xrm3 ma2 ma3 vss rhigh w=0.5u l=44u b=0
xrm4 ma3 ma4 vss rhigh w=0.5u l=44u b=0
xrm5 ma4 ma5 vss rhigh w=0.5u l=44u b=0
xrm6 ma5 ma6 vss rhigh w=0.5u l=44u b=0
xrm7 ma6 ma7 vss rhigh w=0.5u l=44u b=0
xrm8 ma7 ma8 vss rhigh w=0.5u l=44u b=0
xrm9 ma8 ma9 vss rhigh w=0.5u l=44u b=0
xrm10 ma9 iota vss rhigh w=0.5u l=44u b=0
xca amp vss cap_cmim w=62u l=62u ; 6 pF dominant pole, bottom plate on vss
xcf amp loopa cap_cmim w=29u l=29u ; 1.3 pF
xcc loopa vss cap_cmim w=36u l=36u ; 2 pF

* estimated wire loads
xw1 repcg vss cparasitic c=10f
xw2 repcs vss cparasitic c=10f
xw3 loopa vss cparasitic c=10f
xw4 loopb vss cparasitic c=5f
xw5 mir vss cparasitic c=3f
xw9 amp vss cparasitic c=3f
xw6 tail vss cparasitic c=3f
xw7 cas vss cparasitic c=2f
xw8 srcg vss cparasitic c=3f
.ends
