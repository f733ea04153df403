* stage
.subckt stage out in bias vss
xm1 out g in vss sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1 ; one split device
xrg bias g vss rhigh w=0.5u l=10u b=0
xr in vss vss rppd w=2u l=3.75u b=0
.ends
