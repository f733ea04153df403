* cs_stage
.subckt cs_stage outn rfin vctl vb2 vss
xcc rfin g2 cap_cmim w=26u l=26u ; 4 pF in four units, bottom plate on the gate side, so that its capacitance to the substrate loads the M2 gate and not rfin, whose capacitance sets S11
xcc_2 rfin g2 cap_cmim w=26u l=26u
xcc_3 rfin g2 cap_cmim w=26u l=26u
xcc_4 rfin g2 cap_cmim w=26u l=26u
xrh vctl g2 vss rhigh w=0.5u l=10u b=0 ; about 30 kohm, puts the cc corner near 1.3 MHz

* M2 in eight instances, each gate contacted at both ends of its fingers and strapped in metal, to divide the gate resistance of the rf model
xm2_1 cas g2 vss vss sg13_lv_nmos w=19u l=0.13u ng=3 rfmode=1
xm2_2 cas g2 vss vss sg13_lv_nmos w=19u l=0.13u ng=3 rfmode=1
xm2_3 cas g2 vss vss sg13_lv_nmos w=19u l=0.13u ng=3 rfmode=1
xm2_4 cas g2 vss vss sg13_lv_nmos w=19u l=0.13u ng=3 rfmode=1
xm2_5 cas g2 vss vss sg13_lv_nmos w=19u l=0.13u ng=3 rfmode=1
xm2_6 cas g2 vss vss sg13_lv_nmos w=19u l=0.13u ng=3 rfmode=1
xm2_7 cas g2 vss vss sg13_lv_nmos w=19u l=0.13u ng=3 rfmode=1
xm2_8 cas g2 vss vss sg13_lv_nmos w=19u l=0.13u ng=3 rfmode=1

* M2c in two instances, both copied in the replica
xcv vb2 vss cap_cmim w=18u l=18u ; 0.5 pF, so that vb2 follows outn a little through the M2c drain-gate capacitance and the supply gain of outn comes closer to that of outp
xm2c outn vb2 cas vss sg13_lv_nmos w=110u l=0.13u ng=5 rfmode=1 ; wide for its drain capacitance, which brings the outn pole toward the outp pole so that the balance at 4 GHz spreads less over corners
xm2c_2 outn vb2 cas vss sg13_lv_nmos w=110u l=0.13u ng=5 rfmode=1
.ends
