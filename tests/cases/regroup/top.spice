* top
.include stage.spice

.subckt top vdd vss in out rep
xs out in bias vss stage

* comb of single-finger units
xu1 rep bias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xu2 rep bias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xu3 rep bias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xu4 rep bias vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* two instances on the same nets
xp1 bias bias vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xp2 bias bias vdd vdd sg13_lv_pmos w=6u l=1u ng=3
.ends
