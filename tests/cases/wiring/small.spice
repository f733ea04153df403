* a small extracted netlist
.subckt small a b c vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u
C0 a b 10f
C1 a vss 5e-15
C2 c a 0.002p
C3 b b 1f
.ends
