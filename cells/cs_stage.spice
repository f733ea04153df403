* cs_stage
.subckt cs_stage outn rfin vctl vb2 vss
xcc rfin g2 cap_cmim w=36u l=36u ; 2 pF, about ten times the M2 gate
xcbp g2 vss cparasitic c=15f ; cc bottom plate to substrate
xwg2 g2 vss cparasitic c=5f ; gate wiring of M2
xrh vctl g2 vss rhigh w=0.5u l=10u b=0 ; about 30 kohm, puts the cc corner near 3 MHz
xm2 cas g2 vss vss sg13_lv_nmos w=120u l=0.13u ng=12 rfmode=1 ; gm2 about n gm1', 10 um fingers gave the least gate noise
xm2c outn vb2 cas vss sg13_lv_nmos w=80u l=0.13u ng=8 rfmode=1 ; gate on quiet vb1 for supply rejection, two thirds of M2 to cut the lag at the cascode node
.ends
