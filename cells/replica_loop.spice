* replica_loop
.subckt replica_loop vdd vss vb1 vb2 repcg repcs iota loopa loopb

* cg replica, M1/2 over 2 Rb, in instances of the M1 finger
xm1r repcg vb1 srcg vss sg13_lv_nmos w=24u l=0.13u ng=2 rfmode=1
xm1r_2 repcg vb1 srcg vss sg13_lv_nmos w=24u l=0.13u ng=2 rfmode=1
xm1r_3 repcg vb1 srcg vss sg13_lv_nmos w=24u l=0.13u ng=2 rfmode=1
xrb1 srcg vss vss rppd w=2u l=3.75u b=0 ; one Rb unit in parallel with two in series, 2 Rb
xrb2 srcg rbm vss rppd w=2u l=3.75u b=0
xrb3 rbm vss vss rppd w=2u l=3.75u b=0

* cs replica, the twelve fingers of four M2 instances
* one finger an instance, so that the length error that the mismatch model draws
* for each instance averages over the replica as it does over the eight M2 instances
xm2r_1 cas loopb vss vss sg13_lv_nmos w=7.667u l=0.13u ng=1 rfmode=1
xm2r_2 cas loopb vss vss sg13_lv_nmos w=7.667u l=0.13u ng=1 rfmode=1
xm2r_3 cas loopb vss vss sg13_lv_nmos w=7.667u l=0.13u ng=1 rfmode=1
xm2r_4 cas loopb vss vss sg13_lv_nmos w=7.667u l=0.13u ng=1 rfmode=1
xm2r_5 cas loopb vss vss sg13_lv_nmos w=7.667u l=0.13u ng=1 rfmode=1
xm2r_6 cas loopb vss vss sg13_lv_nmos w=7.667u l=0.13u ng=1 rfmode=1
xm2r_7 cas loopb vss vss sg13_lv_nmos w=7.667u l=0.13u ng=1 rfmode=1
xm2r_8 cas loopb vss vss sg13_lv_nmos w=7.667u l=0.13u ng=1 rfmode=1
xm2r_9 cas loopb vss vss sg13_lv_nmos w=7.667u l=0.13u ng=1 rfmode=1
xm2r_10 cas loopb vss vss sg13_lv_nmos w=7.667u l=0.13u ng=1 rfmode=1
xm2r_11 cas loopb vss vss sg13_lv_nmos w=7.667u l=0.13u ng=1 rfmode=1
xm2r_12 cas loopb vss vss sg13_lv_nmos w=7.667u l=0.13u ng=1 rfmode=1
xm2cr repcs vb2 cas vss sg13_lv_nmos w=80u l=0.13u ng=4 rfmode=1 ; one of the two M2c instances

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
