* cg_stage
.subckt cg_stage outp rfin vb1 icg vss vg1
xm1 outp vg1 rfin vss sg13_lv_nmos w=138u l=0.13u ng=12 rfmode=1 ; short and few fingers, for the least outp capacitance; the width also sets the outp pole that balances the ss corners against ff_cold

* rb, three 520 ohm units in parallel
* 170 ohm keeps vb1 low enough at ss_hot for the icg mirror to stay in saturation
xrb1 rfin vss vss rppd w=2u l=3.75u b=0
xrb2 rfin vss vss rppd w=2u l=3.75u b=0
xrb3 rfin vss vss rppd w=2u l=3.75u b=0

* vb1 reference, one M1 finger over 12 Rb
xm1r icg icg rs1 vss sg13_lv_nmos w=11.5u l=0.13u ng=1
xrr1 rs1 rs2 vss rppd w=2u l=3.75u b=0
xrr2 rs2 rs3 vss rppd w=2u l=3.75u b=0
xrr3 rs3 rs4 vss rppd w=2u l=3.75u b=0
xrr4 rs4 vss vss rppd w=2u l=3.75u b=0

* supply compensation
* M1's drain follows vdd and the diode's does not, so a little of icg is drawn off the
* diode in proportion to outp. about 15 uS of slope cancels the drain conductance of M1.
xrs1 outp sense vss rhigh w=0.5u l=40u b=0 ; about 110 kohm, keeps rf off the sense
xcs1 sense vss cap_cmim w=10u l=10u
xms icg sense msrc vss sg13_lv_nmos w=2u l=0.5u
xrs2 msrc vss vss rhigh w=0.5u l=20u b=0 ; about 55 kohm, sets the slope and an 8 uA draw at tt

* vb1 filter
xrf icg vb1 vss rhigh w=0.5u l=20u b=0 ; about 55 kohm, with xcb a 1 MHz filter against supply ripple from the icg mirror
xcb vb1 vss cap_cmim w=25.5u l=25.5u ; holds vb1 against the drain-gate coupling of xm1r and of the cg replicas, whose gates are on vb1
xcb_2 vb1 vss cap_cmim w=25.5u l=25.5u

* M1 gate
xrg vb1 vg1 vss rhigh w=0.5u l=20u b=0 ; second section, so the M1 gate sees only its own drain-gate coupling
xcg vg1 vss cap_cmim w=30u l=30u ; 8 pF in six units, 30 um being the largest the generator draws, rf ground for the M1 gate, and it halves the ripple that the drain-gate capacitance couples in
xcg_2 vg1 vss cap_cmim w=30u l=30u
xcg_3 vg1 vss cap_cmim w=30u l=30u
xcg_4 vg1 vss cap_cmim w=30u l=30u
xcg_5 vg1 vss cap_cmim w=30u l=30u
xcg_6 vg1 vss cap_cmim w=30u l=30u
.ends
