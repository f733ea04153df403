* replica_loop
.subckt replica_loop vdd vss vb1 vb2 repcg repcs iota loopa loopb

* cg replica at full scale, one M1 finger an instance, over Rb
* full scale, because replica mismatch set most of the imbalance spread at half
xm1r repcg vb1 srcg vss sg13_lv_nmos w=11.5u l=0.13u ng=1 rfmode=1
xm1r_2 repcg vb1 srcg vss sg13_lv_nmos w=11.5u l=0.13u ng=1 rfmode=1
xm1r_3 repcg vb1 srcg vss sg13_lv_nmos w=11.5u l=0.13u ng=1 rfmode=1
xm1r_4 repcg vb1 srcg vss sg13_lv_nmos w=11.5u l=0.13u ng=1 rfmode=1
xm1r_5 repcg vb1 srcg vss sg13_lv_nmos w=11.5u l=0.13u ng=1 rfmode=1
xm1r_6 repcg vb1 srcg vss sg13_lv_nmos w=11.5u l=0.13u ng=1 rfmode=1
xm1r_7 repcg vb1 srcg vss sg13_lv_nmos w=11.5u l=0.13u ng=1 rfmode=1
xm1r_8 repcg vb1 srcg vss sg13_lv_nmos w=11.5u l=0.13u ng=1 rfmode=1
xm1r_9 repcg vb1 srcg vss sg13_lv_nmos w=11.5u l=0.13u ng=1 rfmode=1
xm1r_10 repcg vb1 srcg vss sg13_lv_nmos w=11.5u l=0.13u ng=1 rfmode=1
xm1r_11 repcg vb1 srcg vss sg13_lv_nmos w=11.5u l=0.13u ng=1 rfmode=1
xm1r_12 repcg vb1 srcg vss sg13_lv_nmos w=11.5u l=0.13u ng=1 rfmode=1
xrb1 srcg vss vss rppd w=2u l=3.75u b=0
xrb2 srcg vss vss rppd w=2u l=3.75u b=0
xrb3 srcg vss vss rppd w=2u l=3.75u b=0

* cs replica at full scale, one M2 finger an instance
* the mismatch model draws one length error for each instance, so single
* fingers average the replica's error over many draws
xm2r_1 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_2 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_3 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_4 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_5 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_6 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_7 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_8 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_9 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_10 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_11 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_12 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_13 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_14 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_15 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_16 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_17 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_18 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_19 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_20 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_21 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_22 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_23 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2r_24 cas loopb vss vss sg13_lv_nmos w=6.333u l=0.13u ng=1 rfmode=1
xm2cr repcs vb2 cas vss sg13_lv_nmos w=110u l=0.13u ng=5 rfmode=1
xm2cr_2 repcs vb2 cas vss sg13_lv_nmos w=110u l=0.13u ng=5 rfmode=1

* ota
xmd iota iota vss vss sg13_lv_nmos w=80u l=2u ng=8 ; tail reference, sixteen times the tail
xmt tail iota vss vss sg13_lv_nmos w=5u l=2u ng=1 ; low current lifts the tail above its vdsat at ss_hot and 0.9 vdd
xmia mir repcs tail vss sg13_hv_nmos w=320u l=4u ng=32 ; thick oxide, so the tail sits below amp at ff_cold, and long against drain-induced offset
xmib amp repcg tail vss sg13_hv_nmos w=320u l=4u ng=32
xmla mir mir vdd vdd sg13_lv_pmos w=80u l=4u ng=8 ; long for gain, since amp sits up to 0.2 V off mir
xmlb amp mir vdd vdd sg13_lv_pmos w=80u l=4u ng=8

* level shift and compensation
* the pair cannot pull amp down to the cs gate level at ff_cold, so loopa is taken
* from a divider at 3/5 of the way from iota to amp. iota follows the nmos threshold
* as the cs gate does. the divider is compensated (cf = 3/2 of all that loopa carries), and a matching
* string on mir draws the same current, so the divider adds no offset.
xrd1 amp da1 vss rhigh w=0.5u l=176u b=0 ; 480 kohm unit, high so the divider does not load amp
xrd2 da1 da2 vss rhigh w=0.5u l=176u b=0
xrd3 da2 da3 vss rhigh w=0.5u l=176u b=0
xrd4 da3 loopa vss rhigh w=0.5u l=176u b=0
xrd5 loopa db0 vss rhigh w=0.5u l=176u b=0
xrd6 db0 db1 vss rhigh w=0.5u l=176u b=0
xrd7 db1 db2 vss rhigh w=0.5u l=176u b=0
xrd8 db2 db3 vss rhigh w=0.5u l=176u b=0
xrd9 db3 db4 vss rhigh w=0.5u l=176u b=0
xrd10 db4 iota vss rhigh w=0.5u l=176u b=0
xrm1 mir ma1 vss rhigh w=0.5u l=176u b=0
xrm2 ma1 ma2 vss rhigh w=0.5u l=176u b=0
xrm3 ma2 ma3 vss rhigh w=0.5u l=176u b=0
xrm4 ma3 ma4 vss rhigh w=0.5u l=176u b=0
xrm5 ma4 ma5 vss rhigh w=0.5u l=176u b=0
xrm6 ma5 ma6 vss rhigh w=0.5u l=176u b=0
xrm7 ma6 ma7 vss rhigh w=0.5u l=176u b=0
xrm8 ma7 ma8 vss rhigh w=0.5u l=176u b=0
xrm9 ma8 ma9 vss rhigh w=0.5u l=176u b=0
xrm10 ma9 iota vss rhigh w=0.5u l=176u b=0
xca amp vss cap_cmim w=25.3u l=25.3u ; 6 pF in six units (the generator draws up to 30 um), dominant pole, bottom plate on vss
xca_2 amp vss cap_cmim w=25.3u l=25.3u
xca_3 amp vss cap_cmim w=25.3u l=25.3u
xca_4 amp vss cap_cmim w=25.3u l=25.3u
xca_5 amp vss cap_cmim w=25.3u l=25.3u
xca_6 amp vss cap_cmim w=25.3u l=25.3u
xcf amp loopa cap_cmim w=28.3u l=28.3u ; 9.6 pF in eight units, with xcc and the cs gate behind xrh (cc and the M2 gates, about 4.3 pF)
xcf_2 amp loopa cap_cmim w=28.3u l=28.3u
xcf_3 amp loopa cap_cmim w=28.3u l=28.3u
xcf_4 amp loopa cap_cmim w=28.3u l=28.3u
xcf_5 amp loopa cap_cmim w=28.3u l=28.3u
xcf_6 amp loopa cap_cmim w=28.3u l=28.3u
xcf_7 amp loopa cap_cmim w=28.3u l=28.3u
xcf_8 amp loopa cap_cmim w=28.3u l=28.3u
xcc loopa vss cap_cmim w=25.5u l=25.5u ; 2 pF
xcc_2 loopa vss cap_cmim w=25.5u l=25.5u
.ends
