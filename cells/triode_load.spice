* triode_load
.subckt triode_load vdd vss outp outn repcg repcs ild iserv srva srvb
xl1 outp srvb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=12 ; R1, twelve 1.5 um units, wide enough for I1 at ss_hot
xl2 outn srvb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=24 ; R2 = R1/n with n = 2
xlr1 repcg srvb vdd vdd sg13_lv_pmos w=9u l=0.13u ng=6 ; R1 replica at 1/2
xlr2 repcs srvb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=12 ; R2 replica at 1/2
xld dio dio vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; one unit as a diode, ild sets VSD/Vov of the loads
xmd ild ild vss vss sg13_lv_nmos w=40u l=1u ng=8 ; ild sink mirror
xms dio ild vss vss sg13_lv_nmos w=40u l=1u ng=8
xmsv iserv iserv vss vss sg13_lv_nmos w=4u l=1u
xrg dio srva vss rhigh w=0.5u l=2u b=0 ; isolates the diode from the gate line
xcg srvb vdd cap_cmim w=20u l=20u ; 0.6 pF, the gate line follows vdd

* estimated wire load
xwg srvb vss cparasitic c=10f ; gate line across 46 load fingers
.ends
