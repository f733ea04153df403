* mixer_load
.subckt mixer_load g vdd vss
xm1 vdd g vss vss sg13_lv_nmos w=10u l=0.13u ng=4
.ends
