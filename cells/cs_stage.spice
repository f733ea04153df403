* cs_stage
.subckt cs_stage outn rfin vctl vb2 vss
xcc rfin g2 cap_cmim w=36u l=36u ; 2 pF, bottom plate on the gate side
xcbp g2 vss cparasitic c=15f ; cc bottom plate
xwg2 g2 vss cparasitic c=10f
xrh vctl g2 vss rhigh w=0.5u l=10u b=0 ; about 30 kohm, puts the cc corner near 3 MHz

* M2 in eight instances, each with its own gate strap, to divide the gate resistance of the rf model
xm2_1 cas g2 vss vss sg13_lv_nmos w=25u l=0.13u ng=3 rfmode=1
xm2_2 cas g2 vss vss sg13_lv_nmos w=25u l=0.13u ng=3 rfmode=1
xm2_3 cas g2 vss vss sg13_lv_nmos w=25u l=0.13u ng=3 rfmode=1
xm2_4 cas g2 vss vss sg13_lv_nmos w=25u l=0.13u ng=3 rfmode=1
xm2_5 cas g2 vss vss sg13_lv_nmos w=25u l=0.13u ng=3 rfmode=1
xm2_6 cas g2 vss vss sg13_lv_nmos w=25u l=0.13u ng=3 rfmode=1
xm2_7 cas g2 vss vss sg13_lv_nmos w=25u l=0.13u ng=3 rfmode=1
xm2_8 cas g2 vss vss sg13_lv_nmos w=25u l=0.13u ng=3 rfmode=1

xcv vb2 vss cap_cmim w=26u l=26u ; 1 pF, rf ground at the cascode gate
xm2c outn vb2 cas vss sg13_lv_nmos w=240u l=0.13u ng=24 rfmode=1 ; wider than M2, its output capacitance trims the balance and phase of OUTN
.ends
